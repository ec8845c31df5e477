"""Code moves of the strike bench."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Move:
    label: str
    unstruck: int
    struck: int

    def __post_init__(self):
        for value in (self.unstruck, self.struck):
            if not isinstance(value, int) or not 0 <= value <= 1023:
                raise ValueError(f"{self.label}: {value!r} is not a 10-bit code")

    @property
    def lsb(self):
        return self.struck - self.unstruck


def worst_move(moves):
    """The strike that moved its code furthest, either way."""
    if not moves:
        raise ValueError("no struck conversion to judge")
    return max(moves, key=lambda move: abs(move.lsb))
