"""Saturation margins from an ngspice operating-point log."""
import re


def print_values(log_text):
    """{(case, name): value} from `echo case N` lines and the `name = value` lines after each."""
    values = {}
    case = None
    for line in log_text.splitlines():
        if line.startswith("case "):
            case = int(line.split()[1])
            continue
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and case is not None:
            values[(case, match.group(1).lower())] = float(match.group(2))
    return values


def margin(vds, vdsat):
    """VDS beyond VDSAT, of either polarity."""
    return abs(vds) - abs(vdsat)


def least_margin(devices, idle_current, skipped):
    """The device in saturation with the least margin, as (margin, label).

    devices holds (label, vds, vdsat, id). A device carrying less than
    idle_current, or one for which skipped(label) is true, is left out.
    """
    least = None
    for label, vds, vdsat, drain in devices:
        if abs(drain) < idle_current or skipped(label):
            continue
        value = margin(vds, vdsat)
        if least is None or value < least[0]:
            least = (value, label)
    if least is None:
        raise ValueError("no device in saturation")
    return least
