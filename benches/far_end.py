from benches.measure import InputError
from benches.pwl import spice_pwl

MODES = ("send", "quiet", "open", "short")


def _lines(text):
    return text.splitlines()


def far_end(mode, data_points, clock_points, trace_out="far_data", clock_out="far_clk"):
    """SPICE lines of the bench far end. In 'send' mode the received data is
    v(trace_out) - v(far_copy). data_points is used in 'send' mode only."""
    if mode not in MODES:
        raise InputError(f"far end mode must be one of {', '.join(MODES)}, got {mode!r}")
    for label, node in (("trace_out", trace_out), ("clock_out", clock_out)):
        if not isinstance(node, str) or not node or any(c.isspace() for c in node):
            raise InputError(f"{label} must be a single node name, got {node!r}")
    if trace_out == clock_out:
        raise InputError("trace_out and clock_out must differ")
    if not clock_points:
        raise InputError("far end clock points are missing")
    if mode == "send" and not data_points:
        raise InputError("far end data points are missing in send mode")

    lines = ["* FAR END", "vfar_supply vdd_far 0 {vdd}"]

    # Data
    lines.append(f"xfar_pad {trace_out} vdd_far 0 pad")
    if mode == "send":
        lines += _lines(spice_pwl("vfar_data", "far_src", "0", data_points))
        lines.append(f"rfar_data far_src {trace_out} 50")
    elif mode == "quiet":
        lines.append("vfar_mid far_mid 0 {vdd/2}")
        lines.append(f"rfar_data far_mid {trace_out} 50")
    elif mode == "short":
        lines.append(f"vfar_short {trace_out} 0 {{vdd/2}}")

    # Matched copy for the receiver
    # The copy's capacitor follows cap_scale because the far pad's own 150 fF does.
    if mode == "send":
        lines += [
            "vfar_mid far_mid 0 {vdd/2}",
            "rfar_copy far_src far_copy 50",
            "cfar_copy far_copy 0 {150f*cap_scale}",
            "rfar_copy_line far_copy far_mid 50",
        ]

    # Forwarded clock
    lines += _lines(spice_pwl("vfar_clock", "far_clk_src", "0", clock_points))
    lines.append(f"rfar_clock far_clk_src {clock_out} 50")
    lines.append(f"xfar_pad_clock {clock_out} vdd_far 0 pad")
    return lines
