import math

from resolve_row.char.spice import SimulationError

# the sentinel a search prints when its bracket does not hold the boundary
NO_STRADDLE = -1


def check_bracket(name, low, high, steps):
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise ValueError(f"{name}: bracket {low} to {high} is empty")
    if steps < 1:
        raise ValueError(f"{name}: a search takes at least one step")


def bisection(name, body, low, high, steps):
    """Control lines that bisect x between low and high, in one ngspice process.

    body is the list of control lines of one trial. It reads the vector x and
    must end by setting the control variable ok to 1 where the cell passes and
    to 0 where it fails. Passing must lie at the high end of the bracket and
    failing at the low end. Every vector of the search lives in the const plot,
    which stays visible while each transient makes a plot of its own. The
    search prints NAME_straddle = 1 when the bracket holds the boundary, else
    0, and NAME = the least passing x it found after a fixed count of steps.
    """
    check_bracket(name, low, high, steps)

    return [
        "setplot const",
        f"let lo_{name} = {low:.9e}",
        f"let hi_{name} = {high:.9e}",
        f"let x = hi_{name}",
        *body,
        "setplot const",
        f"let pass_hi_{name} = $ok",
        f"let x = lo_{name}",
        *body,
        "setplot const",
        f"let {name}_straddle = (pass_hi_{name} eq 1) and ($ok eq 0)",
        f"print {name}_straddle",
        f"if {name}_straddle",
        f"let step_{name} = 0",
        f"while step_{name} lt {steps}",
        f"let x = (lo_{name} + hi_{name}) / 2",
        *body,
        "setplot const",
        "if $ok",
        f"let hi_{name} = x",
        "else",
        f"let lo_{name} = x",
        "end",
        f"let step_{name} = step_{name} + 1",
        "end",
        "end",
        f"let {name} = hi_{name}",
        f"print {name}",
    ]


def result(values, name, where):
    """The boundary a bisection printed; a bracket that missed it is an error."""
    straddle = values.get(f"{name}_straddle".lower())
    found = values.get(name.lower())
    if straddle is None or found is None:
        raise SimulationError(f"{where}: search {name} printed no result")
    if straddle[-1] != 1:
        raise SimulationError(f"{where}: the bracket of {name} does not straddle the boundary")
    if not math.isfinite(found[-1]):
        raise SimulationError(f"{where}: search {name} found {found[-1]}")
    return found[-1]


# a trial that did not capture, or captured the wrong level, scores this
MISSED = 1.0
PUSH_OUT = 1.10


def push_out(name, body, low, high, steps, reference=None):
    """Control lines that find the offset x at which the output is pushed out.

    body is the list of control lines of one trial. It reads the vectors x and
    d0_NAME and must end by setting the control variables dly (the delay in
    seconds, or below zero where the output did not move) and score, negative
    where the cell passes and positive where it fails. The first trial, with
    d0_NAME still below zero, gives the reference delay d0_NAME: at x =
    reference where one is given, which lies above the bracket, and else at
    the high end. The boundary is then found by false position with the
    Illinois weighting, and by bisection while the low end scores a miss. It
    prints d0_NAME, NAME_straddle and NAME, the least passing x found after a
    fixed count of steps.
    """
    check_bracket(name, low, high, steps)
    if reference is not None and not (math.isfinite(reference) and reference > high):
        raise ValueError(f"{name}: reference offset {reference} does not lie above the bracket's {high}")

    lines = [
        "setplot const",
        f"let lo_{name} = {low:.9e}",
        f"let hi_{name} = {high:.9e}",
        f"let d0_{name} = -1",
        f"let x = {high if reference is None else reference:.9e}",
        *body,
        "setplot const",
        f"let d0_{name} = $dly",
        f"print d0_{name}",
    ]
    if reference is None:
        # the high end's delay is the reference, so its score is the push-out's margin
        lines += [
            f"let pass_hi_{name} = ($score lt 0) and (d0_{name} gt 0)",
            f"let fhi_{name} = {1 - PUSH_OUT:.6g} * d0_{name}",
        ]
    else:
        lines += [
            f"let x = hi_{name}",
            *body,
            "setplot const",
            f"let pass_hi_{name} = ($score lt 0) and (d0_{name} gt 0)",
            f"let fhi_{name} = $score",
        ]
    return lines + [
        f"let x = lo_{name}",
        *body,
        "setplot const",
        f"let flo_{name} = $score",
        f"let pass_lo_{name} = $score le 0",
        f"print pass_lo_{name}",
        f"let {name}_straddle = pass_hi_{name} and ($score gt 0)",
        f"print {name}_straddle",
        f"let side_{name} = 0",
        f"if {name}_straddle",
        f"let step_{name} = 0",
        f"while step_{name} lt {steps}",
        f"if flo_{name} ge {MISSED / 2:g}",
        f"let x = (lo_{name} + hi_{name}) / 2",
        "else",
        f"let x = (lo_{name} * fhi_{name} - hi_{name} * flo_{name}) / (fhi_{name} - flo_{name})",
        "end",
        *body,
        "setplot const",
        "if $score le 0",
        f"let hi_{name} = x",
        f"let fhi_{name} = $score",
        f"if (side_{name} eq 1) and (flo_{name} lt {MISSED / 2:g})",
        f"let flo_{name} = flo_{name} / 2",
        "end",
        f"let side_{name} = 1",
        "else",
        f"let lo_{name} = x",
        f"let flo_{name} = $score",
        f"if side_{name} eq -1",
        f"let fhi_{name} = fhi_{name} / 2",
        "end",
        f"let side_{name} = -1",
        "end",
        f"let step_{name} = step_{name} + 1",
        "end",
        "end",
        f"let {name} = hi_{name}",
        f"print {name}",
    ]


def boundary(name, body, low, high, steps):
    """Control lines that bisect x to the boundary between two outcomes, in one ngspice process.

    body is the list of control lines of one trial. It reads the vector x and
    must end by setting the control variable side to 1 or 0 for the outcome.
    Either outcome may lie at the high end; the two ends must differ. The
    search prints NAME_straddle and NAME, the x nearest the boundary on the
    side of the high end after a fixed count of steps, and NAME_width, the
    last bracket.
    """
    check_bracket(name, low, high, steps)

    return [
        "setplot const",
        f"let lo_{name} = {low:.9e}",
        f"let hi_{name} = {high:.9e}",
        f"let x = hi_{name}",
        *body,
        "setplot const",
        f"let side_hi_{name} = $side",
        f"let x = lo_{name}",
        *body,
        "setplot const",
        f"let {name}_straddle = side_hi_{name} ne $side",
        f"print {name}_straddle",
        f"if {name}_straddle",
        f"let step_{name} = 0",
        f"while step_{name} lt {steps}",
        f"let x = (lo_{name} + hi_{name}) / 2",
        *body,
        "setplot const",
        f"if $side eq side_hi_{name}",
        f"let hi_{name} = x",
        "else",
        f"let lo_{name} = x",
        "end",
        f"let step_{name} = step_{name} + 1",
        "end",
        "end",
        f"let {name} = hi_{name}",
        f"let {name}_width = hi_{name} - lo_{name}",
        f"print {name} {name}_width",
    ]
