"""What the whole-channel command benches share: the signoff environment and runs in parallel."""

import concurrent.futures
import os
import pathlib

from . import channel, ngspice

# frames a run; each run pays about 20 s of set-up and 8 us of reset. Every run of a bench is handed to the
# queue at once, and the queue starts it when a core is free
FRAMES_PER_RUN = 3


class Setting:
    def __init__(self):
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def convert_runs(self, runs, gain_select, tag, edges=False, priority=ngspice.LATER):
        """Codes of each run, a list of frame lists. Returns [(codes, figures)] in the order of runs."""
        jobs = [channel.Run(tuple(frames), gain_select, edges=edges) for frames in runs]
        with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
            done = list(pool.map(lambda pair: channel.convert(pair[1], self.folder, f"{tag}{pair[0]}", self.header,
                                                              self.netlist, self.vdd, priority), enumerate(jobs)))
        results = []
        for index, (frames_done, figures) in enumerate(done):
            for code, code_range in frames_done:
                if code_range != gain_select:
                    raise ValueError(f"{tag}{index}: code_range is {code_range}, the run was at range {gain_select}")
            results.append(([code for code, _ in frames_done], figures))
        return results

    def convert(self, frames, gain_select, tag, priority=ngspice.LATER):
        """Codes of a list of frames, in runs of at most FRAMES_PER_RUN."""
        runs = [frames[start:start + FRAMES_PER_RUN] for start in range(0, len(frames), FRAMES_PER_RUN)]
        return [code for codes, _ in self.convert_runs(runs, gain_select, tag, priority=priority) for code in codes]
