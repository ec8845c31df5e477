"""What the whole-channel command benches share: the signoff environment and runs in parallel."""

import concurrent.futures
import os
import pathlib

from . import channel

# frames a run; each run pays about 30 s of set-up and 10 us of reset, and runs of one bench go in parallel
FRAMES_PER_RUN = 3
PARALLEL_RUNS = 4


class Setting:
    def __init__(self):
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def convert(self, frames, gain_select, tag, edges=False):
        """Codes of a list of frames, in runs of at most FRAMES_PER_RUN. Returns (codes, edges of the first run)."""
        chunks = [frames[start:start + FRAMES_PER_RUN] for start in range(0, len(frames), FRAMES_PER_RUN)]
        runs = [channel.Run(tuple(chunk), gain_select, edges=edges and index == 0) for index, chunk in enumerate(chunks)]
        with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            done = list(pool.map(lambda pair: channel.convert(pair[1], self.folder, f"{tag}{pair[0]}", self.header,
                                                              self.netlist, self.vdd), enumerate(runs)))
        codes = [result for frames_done, _ in done for result in frames_done]
        for code, code_range in codes:
            if code_range != gain_select:
                raise ValueError(f"{tag}: code_range is {code_range}, the run was at range {gain_select}")
        return [code for code, _ in codes], done[0][1]
