"""A first guess of the block's operating point, from the hand model of the same corner."""

import os
import re

from turlix.sizing import muldiv as sizing

BLOCK = re.compile(r"^\s*\.subckt\s+muldiv\s", re.IGNORECASE | re.MULTILINE)

# the loop's own nodes; a collector node is left out, because under the Q3 cascode
# fault ZC sits at Z, and the op failed from a guess there at ss_wcs_cold
NETS = ("A", "B", "C", "K", "Y", "U")


class GuessError(ValueError):
    pass


def nodeset(corner_name, vdd, instance="xdut"):
    """A .nodeset card for the loop nodes at mid-scale.

    At 900 units a junction the operating point of the merged copy at ss_wcs_cold failed
    from the default start in six benches: the npn13G2 self-heating limiter received a NaN,
    and gmin and source stepping both gave up. Started from the hand model's voltages it
    converges, and ngspice releases the nodes before the final solution.
    """
    try:
        point = sizing.operating_point(corner_name, *sizing.MID_SCALE, float(vdd))
    except (TypeError, ValueError) as error:
        raise GuessError(f"no hand-model guess for corner {corner_name!r} at {vdd!r} V: {error}") from None
    values = " ".join(f"v({instance}.{net.lower()})={point.voltages[net]:.4f}" for net in NETS)
    return f".nodeset {values}"


def from_environment(instance="xdut"):
    """The card for the corner and supply that signoff names for this run."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise GuessError(f"{' and '.join(missing)} not set")
    return nodeset(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"], instance)


def for_netlist(text, instance="xdut"):
    """The card where the netlist holds the muldiv block, and None for any other cell."""
    return from_environment(instance) if BLOCK.search(text) else None
