# Closed loop of the control logic and the loop model

import time

from cocotb.handle import Immediate
from cocotb.triggers import Timer, ValueChange

from measure import Outputs, bank_jumps, hold_pulses, lock_claims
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
JUMP_BIT = 1 << 12
GLITCH_BIT = 1 << 13
UNKNOWN_BIT = 1 << 14
BANK_BAD_BIT = 1 << 15

# batch header and step entries of the harness
BATCH_STEPS = 64
RESET_BIT = 1 << 7
ADDR_SHIFT = 8
WDATA_SHIFT = 10
WE_BIT = 1 << 18
CLEAR_BIT = 1 << 19
DURATION_SHIFT = 20
TOGGLE_BIT = 1 << 48
HEADER_BITS = 64
ENTRY_BITS = 64
SECOND_SHIFT = 28
EDGES_SHIFT = 56
REF_BIT = 1 << 58
VC_HI_BIT = 1 << 59
VC_MID_BIT = 1 << 60
VC_LO_BIT = 1 << 61
PERIOD_FS = round(PERIOD_S * FEMTO)

# timing of the logic that the output checks rely on
WINDOW = 128
READ_S = 100 * PERIOD_S
SETTLE_S = 100 * PERIOD_S
SLACK_S = 3 * PERIOD_S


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

    made = []

    def __init__(self, dut, params, temp_c=27.0, label="", **plant_options):
        self.dut = dut
        self.params = params
        self.temp_c = temp_c
        self.label = label
        self.plant = Plant(params, 0, params["monitor"]["vmid_v"], temp_c, **plant_options)
        self.toggle = 0
        self.reset_n = 0
        self.write = 0
        self.clear = False
        self.skip_edges = 0
        self.batch = 1
        self.time_s = 0.0
        self.state = 0
        self.last = None
        self.record = False
        self.times = []
        self.errors = []
        self.locked = []
        self.changes = []
        self.faults = []
        ClosedLoop.made.append(self)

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
        self.clear = True
        self.times.clear()
        self.errors.clear()
        self.locked.clear()
        self.changes = [(self.time_s, self.state)]
        self.faults.clear()

    def drop_count_cycle(self):
        """Leave out the next two feedback edges from clk_cnt, so the logic counts one cycle fewer."""
        self.skip_edges = 2

    def write_register(self, address, data):
        """Queue one register write for the next step."""
        self.write = WE_BIT | (address << ADDR_SHIFT) | (data << WDATA_SHIFT)

    async def run(self, cycles, ref_present=True, temp_slope_c=0.0, stop=None, check=True):
        """Step the loop; stop early when stop(state) is true. Returns the number of steps run.

        The model is stepped for a batch of cycles with the outputs of the logic at its start. The
        harness stops the batch after any step that changes the outputs, and the model is then put
        back and stepped again up to that point, so every step sees the outputs it would see alone.
        A batch after a change is one step long and each full batch doubles the next, so the model
        steps little in vain while the outputs move every cycle.
        """
        dut = self.dut
        batch_handle = dut.batch
        state_handle = dut.state_word
        played_handle = dut.played
        tick = ValueChange(dut.tick)
        record = self.record
        times, errors, locked = self.times, self.errors, self.locked
        changes = self.changes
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
            single = not ref_present or not self.reset_n or self.write or self.skip_edges
            count = 1 if single else min(self.batch, cycles - ran)
            saved = self.plant.copy() if count > 1 else None

            # step the model and pack one entry a step
            step = self.plant.step
            temp = self.temp_c
            now = self.time_s
            entries = []
            steps = []
            duration_fs = PERIOD_FS
            for index in range(count):
                result = step(band, hold, ref_present, temp, icp)
                start = result["time_s"]
                edges = result["fb_edges_s"] if powered else ()
                if self.skip_edges and edges:
                    skipped = min(self.skip_edges, len(edges))
                    edges = edges[skipped:]
                    self.skip_edges -= skipped
                if ref_present or hold:
                    duration = PERIOD_S
                else:
                    duration = result["fb_edges_s"][-1] - start
                    duration_fs = femtoseconds(duration)
                entry = 0
                if edges:
                    if len(edges) > 2:
                        raise BenchError(f"{len(edges)} feedback edges in one step at {now * 1e6:.3f} us")
                    # An edge that rounds onto the step's end would fire with the next step's start, which
                    # the harness's edge process is not waiting for, and clk_cnt would miss a toggle.
                    last = duration_fs - 1
                    entry = min(femtoseconds(edges[0] - start), last) | len(edges) << EDGES_SHIFT
                    if len(edges) > 1:
                        entry |= min(femtoseconds(edges[1] - start), last) << SECOND_SHIFT
                if ref_present:
                    entry |= REF_BIT
                if result["vc_hi"]:
                    entry |= VC_HI_BIT
                if result["vc_mid"]:
                    entry |= VC_MID_BIT
                if result["vc_lo"]:
                    entry |= VC_LO_BIT
                entries.append(entry)
                steps.append((now, result))
                now += duration
                temp += temp_slope_c

            # play the batch back through the logic
            self.toggle ^= 1
            header = (count | self.write | duration_fs << DURATION_SHIFT | (TOGGLE_BIT if self.toggle else 0)
                      | (RESET_BIT if self.reset_n else 0) | (CLEAR_BIT if self.clear and check else 0))
            if check:
                self.clear = False
            self.write = 0
            payload = int.from_bytes(b"".join(entry.to_bytes(8, "little") for entry in entries), "little")
            batch_handle.value = Immediate(payload << HEADER_BITS | header)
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
                self.batch = 1
            else:
                self.batch = min(2 * count, BATCH_STEPS)
            if record:
                for start, result in steps[:played]:
                    times.append(start)
                    errors.append(result["phase_error_s"])
                    locked.append(bool(state & LOCKED_BIT))
            self.temp_c += played * temp_slope_c
            self.time_s = steps[played][0] if played < count else now
            self.last = steps[played - 1][1]
            ran += played
            previous = self.state
            self.state = state_handle.value
            if self.state != previous and check and self.reset_n:
                changes.append((self.time_s, self.state))
                if self.state & ~previous & (JUMP_BIT | GLITCH_BIT):
                    what = "bank moved by more than one unit" if self.state & ~previous & JUMP_BIT else \
                        "bank or hold changed more than once"
                    self.faults.append(f"{what} in the step before {self.time_s * 1e6:.3f} us")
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

    def outputs(self):
        """The logged output changes as the figures of measure.py read them."""
        return [Outputs(time_s, state & BAND_MASK, bool(state & HOLD_BIT), bool(state & PD_BIT),
                        bool(state & LOCKED_BIT), bool(state & CAL_FAIL_BIT)) for time_s, state in self.changes]

    def output_misses(self):
        """Misses of the output rules: one unit a step, no hold pulse outside a search, and lock only
        two windows after release with the band the search left."""
        name = f"{self.label}: " if self.label else ""
        misses = [name + fault for fault in self.faults[:3]]
        if len(self.faults) > 3:
            misses.append(f"{name}{len(self.faults) - 3} more output faults")
        if len(self.changes) < 2:
            return misses
        record = self.outputs()
        for time_s, before, after in bank_jumps(record):
            misses.append(f"{name}band {before} to {after} in one step at {time_s * 1e6:.3f} us")
        for time_s in hold_pulses(record, READ_S, SETTLE_S, SLACK_S):
            misses.append(f"{name}hold pulse outside a search at {time_s * 1e6:.3f} us")
        for claim in lock_claims(record):
            if claim["release_s"] is None:
                misses.append(f"{name}lock at {claim['claim_s'] * 1e6:.3f} us with no release before it")
                continue
            wait = claim["claim_s"] - claim["release_s"]
            if wait < 2 * WINDOW * PERIOD_S:
                misses.append(f"{name}lock {wait * 1e6:.2f} us after release, within two windows")
            if claim["band_changes"]:
                misses.append(f"{name}band moved {claim['band_changes']} times between release at "
                              f"{claim['release_s'] * 1e6:.3f} us and lock")
        return misses


def cpu_seconds():
    """CPU time of this process, the simulator and Python together."""
    return time.process_time()
