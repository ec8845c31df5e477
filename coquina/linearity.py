"""Level placement and endpoint fit of the 8-level DC sweep.

The two end levels are converted first. The six inner levels are then placed
where the line through the end codes' centres predicts a code centre, so that
quantisation of the inner levels adds no error after endpoint correction.
"""

import math

END_FRACTION = 0.875
INNER_LEVELS = 6
MID_CODE = 512


def end_levels(full_scale):
    """Differential inputs of the two end conversions, at 0.875 of full scale."""
    if not full_scale > 0:
        raise ValueError(f"full scale must be positive, not {full_scale!r}")
    return -END_FRACTION * full_scale, END_FRACTION * full_scale


class EndLine:
    """The line through the centres of the two end codes, in codes against volts."""

    def __init__(self, low_level, low_code, high_level, high_code):
        for name, value in (("low_code", low_code), ("high_code", high_code)):
            if value != int(value):
                raise ValueError(f"{name} must be a whole code, not {value!r}")
        if not high_level > low_level:
            raise ValueError("the high end level must lie above the low one")
        if not high_code > low_code:
            raise ValueError(f"the end codes {low_code} and {high_code} do not rise with the input")
        self.low_level, self.low_code = low_level, int(low_code)
        self.high_level, self.high_code = high_level, int(high_code)
        self.slope = (self.high_code - self.low_code) / (high_level - low_level)

    def code(self, level):
        """The continuous code that the line gives, with code k spanning k to k + 1."""
        return self.low_code + 0.5 + self.slope * (level - self.low_level)

    def level(self, code_centre):
        """The input at which the line reaches code_centre."""
        return self.low_level + (code_centre - self.low_code - 0.5) / self.slope

    def inner_codes(self, count=INNER_LEVELS):
        span = self.high_code - self.low_code
        if span < count + 1:
            raise ValueError(f"the end codes {self.low_code} and {self.high_code} leave no room for {count} inner levels")
        return [self.low_code + round(span * step / (count + 1)) for step in range(1, count + 1)]

    def inner_levels(self, count=INNER_LEVELS):
        """Inputs of the inner conversions, each at the centre of its code on this line."""
        return [self.level(code + 0.5) for code in self.inner_codes(count)]

    def error(self, level, code):
        """Code error in LSB after endpoint gain and offset correction."""
        if code != int(code):
            raise ValueError(f"a converted code must be whole, not {code!r}")
        return code + 0.5 - self.code(level)

    def offset(self):
        """Offset before trim: the line's code at zero input against mid-scale, in LSB."""
        return self.code(0.0) - 0.5 - MID_CODE


def worst_error(line, levels, codes):
    """The signed error of largest size over the sweep."""
    if len(levels) != len(codes) or not levels:
        raise ValueError("each level needs exactly one code")
    errors = [line.error(level, code) for level, code in zip(levels, codes)]
    if not all(map(math.isfinite, errors)):
        raise ValueError("an error is not finite")
    return max(errors, key=abs)
