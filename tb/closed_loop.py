# Closed loop of the control logic and the loop model

import math
import time

from cocotb.handle import Immediate
from cocotb.triggers import Timer, ValueChange

from model.plant import Plant

PERIOD_S = 10e-9
FEMTO = 1e15
FIELD = (1 << 28) - 1

# state word of the harness
BAND_MASK = 0x3F
ICP_SHIFT = 6
HOLD_BIT = 1 << 8
PD_BIT = 1 << 9
LOCKED_BIT = 1 << 10
CAL_FAIL_BIT = 1 << 11
UNKNOWN_BIT = 1 << 14
BANK_BAD_BIT = 1 << 15

# command word of the harness
EDGES_SHIFT = 84
REF_BIT = 1 << 86
VC_HI_BIT = 1 << 87
VC_MID_BIT = 1 << 88
VC_LO_BIT = 1 << 89
TOGGLE_BIT = 1 << 90
RESET_BIT = 1 << 91
ADDR_SHIFT = 92
WDATA_SHIFT = 94
WE_BIT = 1 << 102


class BenchError(RuntimeError):
    pass


def femtoseconds(duration_s):
    """Delay of one command field, refusing what the field cannot hold."""
    value = round(duration_s * FEMTO)
    if not 0 <= value <= FIELD:
        raise BenchError(f"edge at {duration_s * 1e9:.3f} ns from the step start does not fit a command field")
    return value


class ClosedLoop:
    """pll_ctrl in the harness, closed around a Plant stepped once a reference cycle."""

    def __init__(self, dut, params, temp_c=27.0, **plant_options):
        self.dut = dut
        self.params = params
        self.temp_c = temp_c
        self.plant = Plant(params, 0, params["monitor"]["vmid_v"], temp_c, **plant_options)
        self.toggle = 0
        self.reset_n = 0
        self.write = 0
        self.time_s = 0.0
        self.state = 0
        self.last = None
        self.record = False
        self.times = []
        self.errors = []
        self.locked = []
        self.steps = 0

    # plant swaps, for faults that appear in lock
    def replace_plant(self, **plant_options):
        """Carry on with a new plant at the present band and control voltage."""
        band = self.state & BAND_MASK
        self.plant = Plant(self.params, band, self.plant.vctrl_v, self.temp_c, **plant_options)

    async def start(self, reset_cycles=4):
        """Hold the logic in reset for a few cycles, then release it."""
        await Timer(1, "ns")
        self.reset_n = 0
        await self.run(reset_cycles, check=False)
        self.reset_n = 1
        self.times.clear()
        self.errors.clear()
        self.locked.clear()

    def write_register(self, address, data):
        """Queue one register write for the next step."""
        self.write = WE_BIT | (address << ADDR_SHIFT) | (data << WDATA_SHIFT)

    async def run(self, cycles, ref_present=True, temp_slope_c=0.0, stop=None, check=True):
        """Step the loop; stop early when stop(state) is true. Returns the number of steps run."""
        dut = self.dut
        command_handle = dut.command
        state_handle = dut.state_word
        tick = ValueChange(dut.tick)
        step = self.plant.step
        record = self.record
        times, errors, locked = self.times, self.errors, self.locked
        temp = self.temp_c
        ran = 0
        for ran in range(1, cycles + 1):
            state = state_handle.value
            if state & (BANK_BAD_BIT | UNKNOWN_BIT):
                if check:
                    raise BenchError(f"outputs unknown or bank not a thermometer code at {self.time_s * 1e6:.3f} us")
                state = PD_BIT | HOLD_BIT
            hold = bool(state & HOLD_BIT) or bool(state & PD_BIT) or not self.reset_n
            result = step(state & BAND_MASK, hold, ref_present, temp, (state >> ICP_SHIFT) & 3)
            start = result["time_s"]
            edges = result["fb_edges_s"]
            now = self.time_s
            if ref_present or hold:
                duration = PERIOD_S
            else:
                duration = edges[-1] - start
            command = femtoseconds(duration)
            if state & PD_BIT:
                edges = ()
            if edges:
                command |= femtoseconds(edges[0] - start) << 28
                if len(edges) > 1:
                    command |= femtoseconds(edges[1] - start) << 56
                if len(edges) > 2:
                    raise BenchError(f"{len(edges)} feedback edges in one step at {now * 1e6:.3f} us")
                command |= len(edges) << EDGES_SHIFT
            if ref_present:
                command |= REF_BIT
            if result["vc_hi"]:
                command |= VC_HI_BIT
            if result["vc_mid"]:
                command |= VC_MID_BIT
            if result["vc_lo"]:
                command |= VC_LO_BIT
            if self.reset_n:
                command |= RESET_BIT
            self.toggle ^= 1
            if self.toggle:
                command |= TOGGLE_BIT
            command |= self.write
            self.write = 0
            if record:
                times.append(now)
                errors.append(result["phase_error_s"])
                locked.append(bool(state & LOCKED_BIT))
            command_handle.value = Immediate(command)
            await tick
            temp += temp_slope_c
            self.time_s = now + duration
            self.state = state
            self.last = result
            if stop is not None and stop(state_handle.value):
                break
        self.temp_c = temp
        self.state = state_handle.value
        self.steps += ran
        return ran

    # status of the logic after the last step
    @property
    def band(self):
        return self.state & BAND_MASK

    @property
    def is_locked(self):
        return bool(self.state & LOCKED_BIT)

    @property
    def cal_fail(self):
        return bool(self.state & CAL_FAIL_BIT)

    @property
    def hold(self):
        return bool(self.state & HOLD_BIT)


def cpu_seconds():
    """CPU time of this process, the simulator and Python together."""
    return time.process_time()


def microseconds(seconds):
    return seconds * 1e6 if seconds is not None and math.isfinite(seconds) else seconds
