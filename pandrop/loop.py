"""Return ratio of a loop broken at one wire, from two AC runs.

The wire from node L (driving side) to node R (driven side) holds a series
voltage source Vi (V(R) - V(L) = Vi) and a current source Ii into R. The
driving side is a Norton source i = G V(R) - Yl V(L) into the wire, the driven
side an admittance Yr. Run 1 has Vi = 1 and Ii = 0, run 2 has Vi = 0 and Ii = 1;
in each we read V(R) and the wire current from L to R. The three unknowns give
the return ratio with both sides loaded as in the closed loop:

    T = -G / (Yl + Yr)
"""


def return_ratio(v_r1, i_1, v_r2, i_2):
    """T, Yl and Yr at one frequency from the two runs."""
    values = (v_r1, i_1, v_r2, i_2)
    if any(value != value for value in values):
        raise ValueError("NaN in loop data")
    if v_r1 == 0 or v_r2 == 0:
        raise ValueError("zero node voltage in loop data")
    y_left = v_r1 / v_r2
    y_right = i_1 / v_r1
    gain = (i_2 + v_r1) / v_r2
    if y_left + y_right == 0:
        raise ValueError("loop data give no admittance at the break")
    return -gain / (y_left + y_right), y_left, y_right


def two_runs(y_left, y_right, gain):
    """The four probe readings of a Norton model, for tests."""
    denominator = y_left + y_right - gain
    v_r1 = y_left / denominator
    i_1 = y_right * v_r1
    v_r2 = 1 / denominator
    i_2 = (gain - y_left) * v_r2
    return v_r1, i_1, v_r2, i_2
