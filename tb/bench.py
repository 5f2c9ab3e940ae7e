import json
import os
import time
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer

from tb import cases
from tb.apb import Apb, REGISTERS, STATES, fields, pack
from tb.link import parse_status

LANE_REGISTERS = ("LANE_CODE", "LANE_SIG", "LANE_ERR", "LANE_ALIGN")
DIE_REGISTERS = ("ID", "CTRL", "STATUS", "FAIL", "ZQ", "FAULT_LOCAL", "FAULT_REMOTE", "FAULT_UNION",
                 "REPAIR", "RANGE", "CHECK_BITS")
OUTPUTS = ("prdata", "pready", "pslverr", "tx_d", "zq_up", "zq_dn", "zq_sel", "bal", "ofs_a", "ofs_b",
           "dsk", "tx_idle", "train_done", "train_fail", "link_up")


def resolved(handle):
    """Unsigned value of a vector; unknown bits read as 0 and are counted. The simulator's bit
    string is read directly, because building a LogicArray every cycle costs more than Icarus."""
    text = handle._handle.get_signal_val_binstr()
    try:
        return int(text, 2), 0
    except ValueError:
        text = text.lower()
        unknown = sum(1 for c in text if c not in "01")
        return int("".join("1" if c == "1" else "0" for c in text), 2), unknown


class PairRun:
    def __init__(self, dut, spec):
        self.dut = dut
        self.spec = spec
        self.case = cases.make(spec)
        self.link = self.case.link
        self.apb = (Apb(dut, "a"), Apb(dut, "b"))
        self.status = (parse_status(0), parse_status(0))
        self.running = True
        self.unknown_cycles = 0
        self.done_cycle = [None, None]
        self.release_cycle = [None, None]
        self.trace = {"cycle": [], "state": [], "state_b": [], "zq_up": [], "zq_dn": [], "codes": []}
        self.states = [0, 0]
        self.case.states = self.states
        self.busy = False
        self.recorded = {}
        self.script_done = not spec.get("script")
        self.script_stopped = False
        self.script_error = ""
        self.python_s = 0.0  # CPU spent in the loop's Python

    async def loop(self):
        dut, link = self.dut, self.link
        edge = RisingEdge(dut.clk_ser_a)
        handles = (dut.lanes_a, dut.lanes_b, dut.status_a, dut.status_b)
        rx = (dut.rx_next_a, dut.rx_next_b)
        compare = (dut.zq_cmp_a, dut.zq_cmp_b)
        reset = (dut.rst_n_a, dut.rst_n_b)
        while self.running:
            await edge
            mark = time.process_time()
            values = [resolved(handle) for handle in handles]
            if any(unknown for _value, unknown in values):
                self.unknown_cycles += 1
            status = (parse_status(values[2][0]), parse_status(values[3][0]))
            self.status = status
            cycle = link.cycle
            for die in (0, 1):
                if self.release_cycle[die] is None and reset[die].value == 1:
                    self.release_cycle[die] = cycle
                if self.done_cycle[die] is None and status[die]["train_done"]:
                    self.done_cycle[die] = cycle
            words = link.step(values[0][0], values[1][0])
            for die in (0, 1):
                rx[die].value = words[die]
                compare[die].value = link.zq_cmp(die, status[die])
            if cycle % 32 == 0:
                self.trace["cycle"].append(cycle)
                self.trace["state"].append(self.states[0])
                self.trace["state_b"].append(self.states[1])
                self.trace["zq_up"].append(status[0]["zq_up"])
                self.trace["zq_dn"].append(status[0]["zq_dn"])
                self.trace["codes"].append([dict(codes) for codes in link.codes[0][:4]])
            self.python_s += time.process_time() - mark

    async def poll_state(self):
        # Sequencer states over APB, for the trace and the cases that stop early
        while self.running:
            for _ in range(64):
                await RisingEdge(self.dut.clk_word_a)
            for die, reset in enumerate((self.dut.rst_n_a, self.dut.rst_n_b)):
                if reset.value == 1:
                    value = await self.locked(self.apb[die].read("STATUS"))
                    self.states[die] = fields("STATUS", value, self.case.lanes)["state"]

    async def cycles(self, count):
        target = self.link.cycle + count
        while self.link.cycle < target:
            await RisingEdge(self.dut.clk_ser_a)

    async def release(self, die, ns):
        handle = (self.dut.rst_n_a, self.dut.rst_n_b)[die]
        if ns is None:
            return
        await Timer(ns, "ns")
        handle.value = 1
        await self.cycles(8)
        for name, lane, values in self.case.lane_registers:
            value = pack(name, self.case.lanes, **values)
            await self.locked(self.apb[die].write(name, value, lane))
        for name, value in self.case.registers.items():
            if isinstance(value, dict):
                value = pack(name, self.case.lanes, **value)
            await self.locked(self.apb[die].write(name, value))

    async def locked(self, transfer):
        while self.busy:
            await RisingEdge(self.dut.clk_word_a)
        self.busy = True
        try:
            return await transfer
        finally:
            self.busy = False

    # SCRIPT
    # Steps that training code would take through the registers, run beside the training
    async def read_status(self, die):
        return fields("STATUS", await self.locked(self.apb[die].read("STATUS")), self.case.lanes)

    async def set_fields(self, die, name, values):
        """Read, modify and write back the named fields of a register."""
        lanes = self.case.lanes
        value = await self.locked(self.apb[die].read(name)) if REGISTERS[name][2] == "RW" else 0
        for field, lsb, width, _reset, _text in REGISTERS[name][5]:
            if field in values:
                width = lanes if width == "LANES" else width
                value &= ~(((1 << width) - 1) << lsb)
        await self.locked(self.apb[die].write(name, value | pack(name, lanes, **values)))

    async def script(self):
        try:
            for step in self.spec["script"]:
                await self.script_step(step)
            self.script_done = True
        except Exception as exc:
            # The case then ends as if the script had finished, and its check fails
            self.script_error = "".join(traceback.format_exception(exc))[-2000:]
            self.script_stopped = True

    async def script_step(self, step):
        action, die = step["do"], step.get("die", 0)
        if action == "wait":
            while True:
                status = await self.read_status(die)
                if all(status[name] == value for name, value in step["until"].items()):
                    break
                await self.cycles(32)
        elif action == "cycles":
            await self.cycles(step["count"])
        elif action == "set":
            await self.set_fields(die, step["register"], step["fields"])
            await self.cycles(16)
        elif action == "read":
            name = step["register"]
            if REGISTERS[name][3]:
                value = [fields(name, await self.locked(self.apb[die].read(name, lane)), self.case.lanes)
                         for lane in range(self.case.lanes)]
            else:
                value = fields(name, await self.locked(self.apb[die].read(name)), self.case.lanes)
            self.recorded[step["as"]] = value
        elif action == "mark":
            self.recorded[step["as"]] = self.link.cycle
        elif action == "offset":
            model = self.case.models[die][step["lane"]]
            model.offset_v = tuple(value * 1e-3 for value in step["mv"])
        else:
            raise ValueError(f"unknown script step {action!r}")

    def settled(self):
        if not (self.script_done or self.script_stopped):
            return False
        dies = [die for die in (0, 1) if self.case.reset_ns[die] is not None]
        if all(self.status[die]["train_done"] or self.status[die]["train_fail"] for die in dies):
            return True
        if self.case.stop == "step5":
            # Both dies past the echo-null turns (steps 2 to 4)
            return all(self.states[die] >= STATES.index("DSK_WAIT") for die in dies)
        if self.case.stop == "turn":
            # Side A through steps 2 to 4 and handing the turn over
            return self.states[0] >= STATES.index("TURN_SEND")
        return False

    async def snapshot(self):
        lanes = self.case.lanes
        registers = []
        for die in (0, 1):
            if self.case.reset_ns[die] is None:
                registers.append(None)
                continue
            values = {}
            for name in DIE_REGISTERS:
                values[name] = fields(name, await self.locked(self.apb[die].read(name)), lanes)
            for name in LANE_REGISTERS:
                values[name] = [fields(name, await self.locked(self.apb[die].read(name, lane)), lanes)
                                for lane in range(lanes)]
            registers.append(values)
        return registers

    async def run(self):
        dut, case = self.dut, self.case

        # Reset is asserted with an edge at 1 ns; the reset test covers a reset held from time 0
        dut.rst_n_a.value = 1
        dut.rst_n_b.value = 1
        await Timer(1, "ns")
        dut.rst_n_a.value = 0
        dut.rst_n_b.value = 0
        cocotb.start_soon(self.loop())
        cocotb.start_soon(self.poll_state())
        for die in (0, 1):
            cocotb.start_soon(self.release(die, case.reset_ns[die]))
        if not self.script_done:
            cocotb.start_soon(self.script())

        # Training, limited by cycle count
        while not self.settled() and self.link.cycle < case.train_cycles:
            await self.cycles(64)
        self.trained_cycle = self.link.cycle

        # PRBS7 check after alignment
        self.check_cycle = None
        if all(status["link_up"] for status in self.status):
            for die in (0, 1):
                control = await self.locked(self.apb[die].read("CTRL"))
                await self.locked(self.apb[die].write("CTRL", control | pack("CTRL", case.lanes, clear_errors=1)))
            self.check_cycle = self.link.cycle + 16
            case.plan_flips(self.check_cycle)
            await self.cycles(case.check_cycles)
        registers = await self.snapshot()
        self.end_cycle = self.link.cycle
        self.running = False
        return registers


async def run_case(dut, spec):
    result = {"name": spec["name"], "checks": [], "figures": {}}
    try:
        start = time.process_time()
        run = PairRun(dut, spec)
        registers = await run.run()
        mark = time.process_time()
        result["checks"], result["figures"] = run.case.evaluate(run, registers)
        result["trace"] = run.trace
        result["figures"]["check_cpu_s"] = round(time.process_time() - mark, 1)
        result["figures"]["loop_cpu_s"] = round(run.python_s, 1)
        result["figures"]["case_cpu_s"] = round(time.process_time() - start, 1)
        result["states"] = STATES
    except Exception as exc:
        result["error"] = "".join(traceback.format_exception(exc))[-4000:]
    return result


async def follow(dut, previous):
    """Ends as the previous case would have, on the word clock of the die it reads last, and
    leaves the same gap after it."""
    await RisingEdge((dut.clk_word_a, dut.clk_word_b)[cases.last_die(previous)])
    await Timer(100, "ns")


@cocotb.test()
async def cases_in_turn(dut):
    """Every case of the list in one simulation, each from its own reset; a result file is
    written after each case, so a crash keeps the results before it."""
    specs = json.loads(Path(os.environ["DUPLEX_CASE"]).read_text())
    results = []

    # A case's outcome depends on the clock phase at its start, which the case before it sets,
    # so a list split from a longer one is started where that case would have left it
    if specs and "follows" in specs[0]:
        await follow(dut, specs[0]["follows"])
    for spec in specs:
        results.append(await run_case(dut, spec))
        Path(os.environ["DUPLEX_RESULT"]).write_text(json.dumps(results))
        await Timer(100, "ns")


@cocotb.test()
async def reset(dut):
    """Power-up with reset low from time 0 (no edge) and every input known, then release;
    counts unknown output bits in reset and 400 ns after release."""
    result = {"name": "reset", "checks": [], "figures": {}}
    try:
        for die in ("a", "b"):
            getattr(dut, f"rst_n_{die}").value = 0
        unknown = checked = 0
        for phase, wait, level in (("in reset", 40, 0), ("after release", 400, 1)):
            for die in ("a", "b"):
                getattr(dut, f"rst_n_{die}").value = level
            await Timer(wait, "ns")
            for die in ("a", "b"):
                instance = getattr(dut, f"die_{die}")
                for name in OUTPUTS:
                    value = getattr(instance, name).value
                    text = str(value).lower()
                    bad = sum(1 for c in text if c not in "01")
                    unknown += bad
                    checked += len(text)
                    if bad:
                        result["checks"].append([f"{phase}: die {die} {name} known", False, text])
        result["figures"] = {"reset_unknown_bits": unknown, "reset_output_bits": checked}
        result["checks"].append(["every output bit known", unknown == 0, f"{unknown} of {checked}"])
    except Exception as exc:
        result["error"] = "".join(traceback.format_exception(exc))[-4000:]
    Path(os.environ["DUPLEX_RESULT"]).write_text(json.dumps(result))
