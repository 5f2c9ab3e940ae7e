from pathlib import Path

HERE = Path(__file__).resolve().parent

PERIOD = 125e-12
FIRST = 500e-12
EDGE = 20e-12
HOLD = 6
# extra periods for the code at which each bit turns on
EXTRA = {3: 2, 4: 8, 5: 24}
CODES = 64


def picoseconds(seconds):
    return f"{seconds * 1e12:.1f}p"


def hold_periods(code):
    turned_on = [bit for bit in EXTRA if code >> bit & 1 and not (code - 1) >> bit & 1]
    return HOLD + max((EXTRA[bit] for bit in turned_on), default=0)


# Code k starts at starts[k] and is held until ends[k]
starts = [0.0]
ends = [FIRST + HOLD * PERIOD]
for code in range(1, CODES):
    starts.append(ends[-1])
    ends.append(ends[-1] + hold_periods(code) * PERIOD)


def source(bit):
    points = [f"0 {'{vdd}' if 0 >> bit & 1 else 0}"]
    for code in range(1, CODES):
        before, after = (code - 1) >> bit & 1, code >> bit & 1
        if before != after:
            low, high = ("0", "{vdd}") if after else ("{vdd}", "0")
            points.append(f"{picoseconds(starts[code] - EDGE / 2)} {low}")
            points.append(f"{picoseconds(starts[code] + EDGE / 2)} {high}")
    lines = [f"vd{bit} dsk{bit} 0 pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + "  ".join(points[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


sources = "\n".join(source(bit) for bit in range(5, -1, -1))
values = [f"{end:.4e}" for end in ends]
compose = "compose ends values " + " ".join(values[:8])
for index in range(8, CODES, 8):
    compose += "\n+ " + " ".join(values[index:index + 8])

deck = (HERE / "deskew.sp.in").read_text()
deck = deck.replace("@SOURCES@", sources).replace("@ENDS@", compose)
deck = deck.replace("@STOP@", picoseconds(ends[-1]))
(HERE.parent / "deskew_running.sp").write_text(deck)
