"""Operating-point options for decks that hold the bias cell.

The first Newton pass of the operating point can drive the self-heating node of a bias HBT to NaN, after which
ngspice fails at the initial timepoint. Which shunt and stepping options get past it changes with the corner and
the deck, so a deck names its option line with OPTIONS_MARK and is rerun with the next set of OPTIONS when that
happens. The options only steer the solver, and no shunt is below 100 Mohm.
"""

import re

OPTIONS_MARK = "* operating point options"
OPTIONS = (
    "gshunt=1e-12 noopiter",
    "gshunt=1e-12 rshunt=1e9 noopiter",
    "rshunt=1e8",
    "gmin=1e-11 rshunt=1e8",
    "rshunt=1e8 noopiter",
    "gshunt=1e-12 rshunt=1e9",
)
FAILED = re.compile(r"initial timepoint|Transient op failed|operating point could not", re.I)
STUCK = re.compile(r"Timestep too small", re.I)
# steps above about 12 to 15 ps stall npn13G2's self-heating on a step too small, whatever the period (13.8 ps did
# in a ring reading at typ), so no transistor deck of the ring steps longer than this
LONGEST_STEP = 12e-12
# ngspice's last resort once gmin and source stepping have failed, announced on stderr as it starts. On the whole
# top it has only ever ended on "timestep too small", after minutes.
TRANSIENT_OP = b"Transient op started"


def options_block(options=OPTIONS[0]):
    return f"{OPTIONS_MARK}\n.options {options}"


def variants(text):
    """The deck with each set of options in turn on the line after the mark."""
    if OPTIONS_MARK not in text:
        raise ValueError("the deck has no operating point options line")
    pattern = re.compile(rf"^{re.escape(OPTIONS_MARK)}\n\.options .*$", re.M)
    for options in OPTIONS:
        yield options, pattern.sub(lambda _: options_block(options), text, count=1)


def failed_operating_point(log):
    return bool(FAILED.search(log))


def failed_to_converge(log):
    """An operating point that failed, or a transient that stopped on a step too small to go on: both depend on
    the solver's options and are worth another set."""
    return failed_operating_point(log) or bool(STUCK.search(log))
