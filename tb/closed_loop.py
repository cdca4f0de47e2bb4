# Closed loop of the control logic and the loop model

import copy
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

# batch header and step entries of the harness
BATCH_STEPS = 32
RESET_BIT = 1 << 6
ADDR_SHIFT = 7
WDATA_SHIFT = 9
WE_BIT = 1 << 17
TOGGLE_BIT = 1 << 18
HEADER_BITS = 64
ENTRY_BITS = 128
EDGES_SHIFT = 84
REF_BIT = 1 << 86
VC_HI_BIT = 1 << 87
VC_MID_BIT = 1 << 88
VC_LO_BIT = 1 << 89


ATOMIC = (bool, int, float, str, type(None))


class BenchError(RuntimeError):
    pass


def femtoseconds(duration_s):
    """Delay of one batch entry field, refusing what the field cannot hold."""
    value = round(duration_s * FEMTO)
    if not 0 <= value <= FIELD:
        raise BenchError(f"edge at {duration_s * 1e9:.3f} ns from the step start does not fit a batch entry")
    return value


class ClosedLoop:
    """pll_ctrl in the harness, closed around a Plant stepped once a reference cycle."""

    def __init__(self, dut, params, temp_c=27.0, **plant_options):
        self.dut = dut
        self.params = params
        self.temp_c = temp_c
        self.plant = Plant(params, 0, params["monitor"]["vmid_v"], temp_c, **plant_options)
        self.shared = {}
        self.share(params)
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

    def share(self, value):
        """List the parameter containers that a copy of the plant may share."""
        if isinstance(value, (dict, list)):
            self.shared[id(value)] = value
            for item in value.values() if isinstance(value, dict) else value:
                self.share(item)

    def snapshot(self):
        """Copy of the plant's state, sharing the parameters."""
        clone = copy.copy(self.plant)
        for name, value in vars(self.plant).items():
            if not isinstance(value, ATOMIC) and id(value) not in self.shared:
                setattr(clone, name, copy.deepcopy(value, dict(self.shared)))
        return clone

    # plant swaps, for faults that appear in lock
    def replace_plant(self, **plant_options):
        """Carry on with a new plant at the present band and control voltage."""
        band = self.state & BAND_MASK
        error = self.last["phase_error_s"] if self.last else None
        plant_options.setdefault("phase_error_s", error or 0.0)
        self.plant = Plant(self.params, band, self.plant.vctrl_v, self.temp_c, **plant_options)

    async def start(self, reset_cycles=4):
        """Hold the logic in reset for a few cycles, then release it."""
        await Timer(1, "ns")

        # Start clk_cnt low, so that a case's figures do not depend on the cases run before it
        self.dut.cnt_clk.value = Immediate(0)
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
        """Step the loop; stop early when stop(state) is true. Returns the number of steps run.

        The model is stepped for a batch of cycles with the outputs of the logic at its start. The
        harness stops the batch after any step that changes the outputs, and the model is then put
        back and stepped again up to that point, so every step sees the outputs it would see alone.
        """
        dut = self.dut
        batch_handle = dut.batch
        state_handle = dut.state_word
        played_handle = dut.played
        tick = ValueChange(dut.tick)
        record = self.record
        times, errors, locked = self.times, self.errors, self.locked
        ran = 0
        while ran < cycles:
            state = state_handle.value
            if not self.reset_n:
                # Reset gives band 0 under power-down, which the outputs only show after the first step
                state = PD_BIT | HOLD_BIT
            elif state & (BANK_BAD_BIT | UNKNOWN_BIT):
                if check:
                    raise BenchError(f"outputs unknown or bank not a thermometer code at {self.time_s * 1e6:.3f} us")
                state = PD_BIT | HOLD_BIT
            band = state & BAND_MASK
            icp = (state >> ICP_SHIFT) & 3
            hold = bool(state & (HOLD_BIT | PD_BIT)) or not self.reset_n
            powered = not state & PD_BIT
            count = min(BATCH_STEPS, cycles - ran) if ref_present and self.reset_n and not self.write else 1
            saved = self.snapshot() if count > 1 else None

            # step the model and pack one entry a step
            step = self.plant.step
            temp = self.temp_c
            now = self.time_s
            payload = 0
            steps = []
            for index in range(count):
                result = step(band, hold, ref_present, temp, icp)
                start = result["time_s"]
                edges = result["fb_edges_s"] if powered else ()
                duration = PERIOD_S if ref_present or hold else result["fb_edges_s"][-1] - start
                entry = femtoseconds(duration)
                if edges:
                    if len(edges) > 2:
                        raise BenchError(f"{len(edges)} feedback edges in one step at {now * 1e6:.3f} us")
                    # An edge that rounds onto the step's end would fire with the next step's start, which
                    # the harness's edge process is not waiting for, and clk_cnt would miss a toggle.
                    last = entry - 1
                    entry |= min(femtoseconds(edges[0] - start), last) << 28
                    if len(edges) > 1:
                        entry |= min(femtoseconds(edges[1] - start), last) << 56
                    entry |= len(edges) << EDGES_SHIFT
                if ref_present:
                    entry |= REF_BIT
                if result["vc_hi"]:
                    entry |= VC_HI_BIT
                if result["vc_mid"]:
                    entry |= VC_MID_BIT
                if result["vc_lo"]:
                    entry |= VC_LO_BIT
                payload |= entry << (HEADER_BITS + ENTRY_BITS * index)
                steps.append((now, result))
                now += duration
                temp += temp_slope_c

            # play the batch back through the logic
            self.toggle ^= 1
            header = count | self.write | (TOGGLE_BIT if self.toggle else 0) | (RESET_BIT if self.reset_n else 0)
            self.write = 0
            batch_handle.value = Immediate(payload | header)
            await tick
            played = played_handle.value
            if not 1 <= played <= count:
                raise BenchError(f"harness played {played} of {count} steps")
            if played < count:
                self.plant = saved
                step = saved.step
                temp = self.temp_c
                for index in range(played):
                    step(band, hold, ref_present, temp, icp)
                    temp += temp_slope_c
            if record:
                for start, result in steps[:played]:
                    times.append(start)
                    errors.append(result["phase_error_s"])
                    locked.append(bool(state & LOCKED_BIT))
            self.temp_c += played * temp_slope_c
            self.time_s = steps[played][0] if played < count else now
            self.last = steps[played - 1][1]
            ran += played
            self.state = state_handle.value
            if stop is not None and stop(self.state):
                break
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
