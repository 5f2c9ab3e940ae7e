import importlib.util
from pathlib import Path

from cocotb.triggers import RisingEdge

from tb.checks import CheckError

ROOT = Path(__file__).resolve().parent.parent


def load_regmap():
    spec = importlib.util.spec_from_file_location("regmap", ROOT / "rtl" / "regmap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


REGMAP = load_regmap()
REGISTERS = {row[0]: row for row in REGMAP.REGISTERS}
STATES = [name for name, _text in REGMAP.STATES]


def address(name, lane=None):
    _name, offset, _access, stride, _meaning, _fields = REGISTERS[name]
    if stride:
        if lane is None:
            raise CheckError(f"{name} needs a lane")
        return offset + stride * lane
    return offset


def fields(name, value, lanes):
    """Fields of a register value by name; a width given as LANES is the lane count."""
    decoded = {}
    for field, lsb, width, _reset, _text in REGISTERS[name][5]:
        width = lanes if width == "LANES" else width
        decoded[field] = (value >> lsb) & ((1 << width) - 1)
    return decoded


def pack(name, lanes, **values):
    word = 0
    for field, lsb, width, _reset, _text in REGISTERS[name][5]:
        if field in values:
            width = lanes if width == "LANES" else width
            word |= (int(values[field]) & ((1 << width) - 1)) << lsb
    return word


class Apb:
    """APB master on one die's word clock; waits at most `patience` clocks for pready."""

    def __init__(self, dut, die, patience=64):
        self.clock = getattr(dut, f"clk_word_{die}")
        self.psel = getattr(dut, f"psel_{die}")
        self.penable = getattr(dut, f"penable_{die}")
        self.pwrite = getattr(dut, f"pwrite_{die}")
        self.paddr = getattr(dut, f"paddr_{die}")
        self.pwdata = getattr(dut, f"pwdata_{die}")
        self.prdata = getattr(dut, f"prdata_{die}")
        self.pready = getattr(dut, f"pready_{die}")
        self.pslverr = getattr(dut, f"pslverr_{die}")
        self.die = die
        self.patience = patience

    async def _transfer(self, addr, write, data=0):
        # Signals are read at the clock edge before the logic updates, as the slave sees them
        await RisingEdge(self.clock)
        self.psel.value = 1
        self.penable.value = 0
        self.pwrite.value = int(write)
        self.paddr.value = addr
        self.pwdata.value = data
        await RisingEdge(self.clock)
        self.penable.value = 1
        for _ in range(self.patience):
            await RisingEdge(self.clock)
            if self.pready.value == 1:
                break
        else:
            raise CheckError(f"die {self.die}: no pready at 0x{addr:03x}")
        error = self.pslverr.value == 1
        value = self.prdata.value
        self.psel.value = 0
        self.penable.value = 0
        if error:
            raise CheckError(f"die {self.die}: pslverr at 0x{addr:03x}")
        if not write:
            if not value.is_resolvable:
                raise CheckError(f"die {self.die}: unknown bits read at 0x{addr:03x}: {value}")
            return value.to_unsigned()
        return None

    async def read(self, name, lane=None):
        return await self._transfer(address(name, lane), False)

    async def write(self, name, value, lane=None):
        await self._transfer(address(name, lane), True, value)
