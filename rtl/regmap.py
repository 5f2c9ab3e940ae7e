#!/usr/bin/env python3

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Field: (name, lsb, width, reset, meaning). A reset given as a string is a duplex_phy parameter.
# Register: (name, offset, access, stride, meaning, fields). A stride marks one register a lane.
REGISTERS = [
    ("ID", 0x000, "RO", 0, "Identification", [
        ("lanes", 0, 8, "LANES", "lanes built, spare included"),
        ("version", 8, 8, 2, "register map version"),
        ("magic", 16, 16, 0x4450, "reads 0x4450"),
    ]),
    ("CTRL", 0x004, "RW", 0, "Training control", [
        ("start", 0, 1, 0, "write 1 to start training from step 1 (reads 0)"),
        ("auto_start", 1, 1, "AUTO_START", "start training when reset is released"),
        ("resume", 2, 1, 0, "write 1 to go on from a halt (reads 0)"),
        ("halt_after", 4, 3, 0, "halt after this step, 1 to 4; 0 never halts"),
        ("skip_zq", 8, 1, 0, "keep ZQ as written, skip step 1"),
        ("skip_ofs", 9, 1, 0, "keep every ofs_a and ofs_b as written, skip step 2"),
        ("skip_bal", 10, 1, 0, "keep every bal as written, skip step 3"),
        ("skip_sig", 11, 1, 0, "skip step 4, no lane is found faulty here"),
        ("skip_dsk", 12, 1, 0, "keep every dsk as written, skip the deskew sweep of step 5"),
        ("clear_errors", 16, 1, 0, "write 1 to clear every LANE_ERR and CHECK_BITS (reads 0)"),
        ("count_view", 20, 2, 0, "counts shown in LANE_COUNT: 0 slicer ones, 1 run bits, 2 PRBS7 break"),
    ]),
    ("STATUS", 0x008, "RO", 0, "Training status", [
        ("train_done", 0, 1, 0, "training finished, link up"),
        ("train_fail", 1, 1, 0, "training failed, see FAIL"),
        ("link_up", 2, 1, 0, "every checker running on an aligned lane"),
        ("busy", 3, 1, 0, "sequencer running"),
        ("side_b", 4, 1, 0, "side strap"),
        ("halted", 5, 1, 0, "halted after the step in CTRL.halt_after, waiting for CTRL.resume"),
        ("far_quiet", 6, 1, 0, "no message edges from the far end for eight symbols"),
        ("state", 8, 6, 0, "sequencer state (table below)"),
    ]),
    ("FAIL", 0x00C, "RO", 0, "First calibration failure", [
        ("high_end", 0, 1, 0, "1 when the trim ran out at its top, 0 at its bottom"),
        ("trim", 4, 3, 0, "0 zq_up, 1 zq_dn, 2 ofs_a, 3 ofs_b, 4 bal, 5 dsk"),
        ("lane", 8, 5, 0, "lane of the trim"),
        ("cause", 16, 4, 0, "1 trim out of range, 2 time-out, 3 two or more faulty lanes, "
         "4 fault maps disagree, 5 lane skew over 3 words, 6 the other die failed"),
        ("state", 24, 6, 0, "sequencer state at the failure"),
        ("valid", 31, 1, 0, "a failure is recorded"),
    ]),
    ("ZQ", 0x010, "RW", 0, "Die-wide impedance codes", [
        ("zq_up", 0, 6, 32, "pull-up code, higher is stronger"),
        ("zq_dn", 8, 6, 32, "pull-down code, higher is stronger"),
    ]),
    ("FAULT_LOCAL", 0x014, "RO", 0, "Lanes this die found faulty in step 4", [
        ("lanes", 0, "LANES", 0, "one bit a lane"),
    ]),
    ("FAULT_REMOTE", 0x018, "RO", 0, "Lanes the other die reported faulty", [
        ("lanes", 0, "LANES", 0, "one bit a lane"),
    ]),
    ("FAULT_UNION", 0x01C, "RO", 0, "Fault map applied at both ends", [
        ("lanes", 0, "LANES", 0, "one bit a lane"),
    ]),
    ("REPAIR", 0x020, "RW", 0, "Lane repair", [
        ("lane", 0, 5, 0, "lane whose words travel on the spare (read only)"),
        ("active", 8, 1, 0, "the spare carries that lane (read only)"),
        ("force_lane", 16, 5, 0, "lane this die reports faulty when force is set, none "
         "beyond the spare"),
        ("force", 24, 1, 0, "report force_lane alone as faulty in the map exchange, "
         "whatever step 4 found"),
    ]),
    ("RANGE", 0x024, "RO", 0, "Lanes with a trim out of range", [
        ("lanes", 0, "LANES", 0, "one bit a lane"),
    ]),
    ("CHECK_BITS", 0x028, "RO", 0, "Bits compared by each lane's checker since it started", [
        ("count", 0, 32, 0, "saturates at all ones"),
    ]),
    ("SETTLE", 0x030, "RW", 0, "Settling time after a code change", [
        ("words", 0, 8, "SETTLE", "word clocks"),
    ]),
    ("DWELL", 0x034, "RW", 0, "Search dwell times", [
        ("zq", 0, 8, "DWELL_ZQ", "word clocks a zq decision"),
        ("ofs", 8, 8, "DWELL_OFS", "word clocks an offset decision"),
        ("bal", 16, 8, "DWELL_BAL", "word clocks a balance decision, a signature deskew code or the signature repeat"),
        ("sig", 24, 8, "DWELL_SIG", "word clocks a lag of the echo probe or the signature"),
    ]),
    ("DWELL2", 0x038, "RW", 0, "Deskew, alignment and lag window", [
        ("dsk", 0, 8, "DWELL_DSK", "word clocks a deskew code of step 5 or of the signature's fine sweep"),
        ("marker", 8, 8, "MARKER_WORDS", "marker words sent before the start word"),
        ("lag_base", 16, 4, "LAG_BASE", "words between a sent word and lag 0"),
        ("lag_count", 24, 7, "LAG_COUNT", "lags searched, 1 to 64"),
    ]),
    ("TIMEOUT", 0x03C, "RW", 0, "Time-out of every sequencer state", [
        ("words", 0, 24, "TIMEOUT", "word clocks"),
    ]),
    ("TX_OVERRIDE", 0x040, "RW", 0, "Transmit pattern override", [
        ("pattern", 0, 2, 0, "0 as training sends, 1 every driver idle, 2 training PRBS7, "
         "3 word on every lane"),
        ("word", 16, 16, 0, "word sent by pattern 3, bit 0 first"),
    ]),
    ("LANE_CODE", 0x100, "RW", 4, "Trim codes of lane i", [
        ("ofs_a", 0, 7, 0, "slicer A offset, sign and magnitude"),
        ("ofs_b", 8, 7, 0, "slicer B offset, sign and magnitude"),
        ("bal", 16, 6, 0, "replica balance, two's complement"),
        ("dsk", 24, 6, 32, "clock deskew"),
        ("tx_idle", 31, 1, 1, "driver at rest"),
    ]),
    ("LANE_SIG", 0x180, "RO", 4, "Signature of lane i (step 4)", [
        ("kind", 0, 2, 0, "0 none, 1 open, 2 shorted to mid-rail, 3 shorted to a rail"),
        ("lag", 2, 6, 0, "lag of the signature, the middle of the lags where every run bit agrees"),
        ("sig_dsk", 8, 6, 0, "deskew code of the signature, the centre of the reflected eye"),
        ("corr", 14, 10, 0, "largest correlation, two's complement, over run bits"),
        ("runs", 24, 8, 0, "run bits behind corr, saturating"),
    ]),
    ("LANE_ERR", 0x200, "RO", 4, "PRBS7 bit errors of lane i since its checker started", [
        ("count", 0, 32, 0, "saturates at all ones"),
    ]),
    ("LANE_ALIGN", 0x280, "RO", 4, "Deskew and word alignment of lane i", [
        ("slip", 0, 4, 0, "bit slip"),
        ("delay", 4, 2, 0, "word delay that aligns the lane to the latest start word"),
        ("locked", 8, 1, 0, "markers outnumber other words at the slip"),
        ("started", 9, 1, 0, "start words seen, checker running"),
        ("width", 16, 7, 0, "widest error-free deskew window in codes"),
        ("stuck", 24, 2, 0, "slicer stuck in the signature: bit 0 at 0, bit 1 at 1"),
    ]),
    ("LANE_COUNT", 0x300, "RO", 4, "Counts of lane i over the last dwell", [
        ("first", 0, 12, 0, "view 0 ones of slicer A, 1 run bits that agree, 2 bit 0 set on a PRBS7 break"),
        ("second", 12, 12, 0, "view 0 ones of slicer B, 1 run bits, 2 ones of both slicers"),
        ("words", 24, 8, 0, "words counted"),
    ]),
]

# Sequencer states, shared by the RTL and the documentation
STATES = [
    ("IDLE", "waiting for a start"),
    ("ZQ_UP", "step 1, pull-up code"),
    ("ZQ_DN", "step 1, pull-down code"),
    ("QUIET_WAIT", "side A: waiting for the far end to fall quiet"),
    ("TURN_WAIT", "side B: quiet, waiting for side A's turn message"),
    ("TURN_ACK", "side B: acknowledging the turn"),
    ("TURN_QUIET", "side B: waiting for side A to go quiet"),
    ("OFS", "step 2, offset search with the driver idle"),
    ("PROBE", "step 3, echo lag found with the replica weak"),
    ("BAL", "step 3, balance search on run bits"),
    ("SIG_LAG", "step 4, lag search with ofs moved up"),
    ("SIG_DSK", "step 4, sampling phase search with ofs moved up"),
    ("SIG_LOW", "step 4, repeat with ofs moved down"),
    ("SIG_FINE", "step 4, sampling phase refined at the trimmed ofs on every bit"),
    ("TURN_SEND", "turn message sent until the other die answers"),
    ("TURN_LISTEN", "side A: quiet, waiting for side B's turn message"),
    ("GO_SEND", "side A: countdown to step 5"),
    ("GO_WAIT", "side B: countdown to step 5"),
    ("DSK_WAIT", "step 5, both dies sending PRBS7"),
    ("DSK", "step 5, deskew sweep"),
    ("ALIGN", "step 5, marker and start word"),
    ("LINK", "link up, checkers running"),
    ("FAIL", "training failed"),
    ("HALT", "halted after a step, waiting for CTRL.resume"),
]


def width_text(width):
    return str(width) if isinstance(width, int) else width


def package():
    lines = [
        "// Generated by rtl/regmap.py; edit the register table there, not this file.",
        "package duplex_regs_pkg;",
        "",
        "    // Every field is listed whether or not the RTL names it",
        "    /* verilator lint_off UNUSEDPARAM */",
    ]
    for name, offset, _access, stride, _meaning, fields in REGISTERS:
        lines.append(f"    localparam logic [11:0] ADDR_{name} = 12'h{offset:03x};")
        if stride:
            lines.append(f"    localparam int STRIDE_{name} = {stride};")
        for field, lsb, width, _reset, _text in fields:
            lines.append(f"    localparam int {name}_{field.upper()} = {lsb};")
            if isinstance(width, int):
                lines.append(f"    localparam int {name}_{field.upper()}_W = {width};")
    lines += ["", "    typedef enum logic [5:0] {"]
    for index, (state, _text) in enumerate(STATES):
        comma = "," if index < len(STATES) - 1 else ""
        lines.append(f"        S_{state} = 6'd{index}{comma}")
    lines += ["    } state_t;", "    /* verilator lint_on UNUSEDPARAM */", "", "endpackage", ""]
    return "\n".join(lines)


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(c.ljust(w) for c, w in zip(rows[0], widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows[1:]]
    out.append(rule)
    return out


def document():
    lines = [
        ".. Generated by rtl/regmap.py; edit the register table there, not this file.",
        "",
        "Registers",
        "=========",
        "",
        "The PHY's registers sit on APB in the word clock domain. Every register is 32 bits wide "
        "and word aligned, and an access to an address that holds no register returns pslverr. "
        "Lane registers repeat every 4 bytes for lanes 0 to LANES - 1, and the last lane is the "
        "spare. Reset values in capitals are parameters of duplex_phy.",
        "",
        "Firmware starts training by writing CTRL.start, or lets it start after reset with "
        "CTRL.auto_start, and polls STATUS. Codes found by training are written into ZQ and "
        "LANE_CODE, where firmware can read them and write its own. A skip bit keeps the "
        "written codes and leaves that step out of the next training.",
        "",
        "Training",
        "--------",
        "",
        "Both dies run the same sequence. Side A (side_b = 0) calibrates first while side B "
        "stays quiet (tx_idle with its clock running), then hands the turn over. The dies talk "
        "in band before their echo null is done, with messages slow enough for an untrimmed "
        "slicer: every lane sends the same level for BEACON_SYMBOL words a symbol, and the "
        "receiver takes a majority over lanes. A message is an 8-symbol sync pattern "
        "(1110 0010) followed by a 2-bit kind (0 TURN, 1 ACK, 2 GO, 3 ABORT), a 3-bit count and the "
        "LANES-bit fault map, lowest "
        "bit first, each bit sent as itself and then its complement.",
        "",
        "- Side A, after its impedance step, waits until the far end has sent no message edge "
        "for eight symbols (STATUS.far_quiet), then calibrates.",
        "- Side A sends TURN with its fault map until side B answers with ACK.",
        "- Side B, quiet until then, acknowledges, waits for side A to fall quiet and "
        "calibrates.",
        "- Side B sends TURN with its fault map. Side A answers with GO frames carrying the "
        "union and a countdown, and both dies enter deskew when it runs out.",
        "- Both dies send PRBS7 for deskew, then MARKER words (0x06B7), three start words "
        "(0x08CB, 0x1376 and 0xFA84) and PRBS7 again. Lane i's stream after the last start word "
        "begins at index 8 i of the die's own sequence, from the all-ones state.",
        "- Each lane slips until markers outnumber other words at one slip, and any start word "
        "gives the cycle of the last one, so a few wrong bits in the markers or start words "
        "neither cost the lock nor stop training.",
        "",
        "Step 1 sets the die-wide zq_up and zq_dn codes while the sequencer holds every lane "
        "idle. Its comparator and the comparator's 50 Ohm reference are not in the lane or in "
        "duplex_phy and must be supplied by the integrator; the benches that train the logic "
        "model them as an ideal comparison on an impedance table characterised on transistors. "
        "zq_sel selects the half under test (0 the pull-up on zq_up, 1 the pull-down on zq_dn). "
        "zq_cmp must read 1 while that half is weaker than the 50 Ohm reference, with the pad "
        "at mid-rail, so the code goes up. duplex_phy samples zq_cmp on every word clock of a "
        "dwell with no synchroniser of its own, so it must come from a flop on the word clock. "
        "Each half is a binary search from code 32 in steps of 16 down to 1, each step taken by "
        "the majority of zq_cmp over DWELL.zq words after SETTLE.words. A comparison of the "
        "opposite sense runs the code to 1 or 63, and training fails with a trim out of range.",
        "",
        "Every state has the time-out in TIMEOUT, so a die whose far end never answers sets "
        "train_fail. A die that fails after the turn handshake sends four ABORT frames and then "
        "falls quiet, and the other die fails too, from any state up to and including link up. "
        "FAIL keeps the first failure. A trim out of range fails training unless "
        "step 4 found that lane faulty and it is the only faulty lane of the union.",
        "",
        "Firmware retries a failed training by writing CTRL.start on both dies, in either order. "
        "Side A's wait for a quiet far end keeps its echo null clear of the other die's ABORT "
        "frames, and it is bounded by TIMEOUT like every state.",
        "",
        "Training code",
        "-------------",
        "",
        "Training code can step the sequence and check each step before it goes on.",
        "",
        "- CTRL.halt_after stops the sequencer in HALT after steps 1 to 4, with STATUS.halted "
        "set and the driver quiet. CTRL.resume goes on with the next step. HALT has no time-out, "
        "but the other die's states keep theirs. Step 5 is taken by both dies together and "
        "never halts, and a skipped step does not halt either.",
        "- The correlators keep the counts of the last dwell outside the searches, so a halt "
        "leaves those of the step's last decision in LANE_COUNT. The offset and balance "
        "searches end with a decision that takes their last step of 1 back where the lean has "
        "turned, so those counts may come from a code one away from the code kept. "
        "CTRL.count_view chooses which counts it shows. A dwell is 255 words or less, so no "
        "field saturates.",
        "- TX_OVERRIDE replaces what the sequencer sends on every lane and sets tx_idle to "
        "match. The data PRBS7 runs on underneath, so a link keeps its checkers in step when "
        "the override is removed.",
        "- REPAIR.force replaces this die's fault map from step 4 with force_lane alone when "
        "the turn message is sent. The map exchange then applies it at both ends. Forcing the "
        "spare keeps every data lane in place and the spare idle.",
        "",
        "Map",
        "---",
        "",
    ]
    rows = [("Offset", "Name", "Access", "Meaning")]
    for name, offset, access, stride, meaning, _fields in REGISTERS:
        where = f"0x{offset:03X}" + (f" + {stride} i" if stride else "")
        rows.append((where, name, access, meaning))
    lines += table(rows) + [""]
    for name, offset, access, stride, meaning, fields in REGISTERS:
        title = f"{name} (0x{offset:03X}{' + 4 i' if stride else ''})"
        lines += [title, "-" * len(title), "", meaning + ".", ""]
        rows = [("Bits", "Field", "Reset", "Meaning")]
        for field, lsb, width, reset, text in fields:
            if isinstance(width, int):
                bits = f"{lsb + width - 1}:{lsb}" if width > 1 else f"{lsb}"
            else:
                bits = f"{width}-1:{lsb}"
            shown = reset if isinstance(reset, str) else (hex(reset) if reset > 9 else str(reset))
            rows.append((bits, field, shown, text))
        lines += table(rows) + [""]
    lines += ["Sequencer states", "----------------", "",
              "STATUS.state and FAIL.state use these numbers.", ""]
    rows = [("Number", "State", "Meaning")]
    for index, (state, text) in enumerate(STATES):
        rows.append((str(index), state, text))
    lines += table(rows) + [""]
    return "\n".join(lines)


def main():
    outputs = {
        ROOT / "rtl" / "duplex_regs_pkg.sv": package(),
        ROOT / "doc" / "registers.rst": document(),
    }
    check = "--check" in sys.argv[1:]
    stale = []
    for path, text in outputs.items():
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.write_text(text)
    if stale:
        print("out of date: " + ", ".join(stale))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
