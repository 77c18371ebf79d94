# ----------------------------------------------------------------------
# test_pll_ctrl.py   Closed-loop cases of pll_ctrl around the plant
# ----------------------------------------------------------------------
import copy
import heapq
import json
import math
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

import plant

FS = 1e-15
OUTPUTS = ("band", "icp", "nsel", "half", "pre", "cal_lo", "cal_hi", "bypass",
           "pfd_rst", "div_rst", "locked", "lol", "cal_err")
SWITCHES = ("pre", "cal_lo", "cal_hi")
GAP_CYCLES = 4
LOCK_LIMIT_US = 20.0
RESIDUAL_LIMIT = 0.014
BYPASS_RISE_CYCLES = 8
CARRIER_LIMIT = 0.002
UNIFORM_CHORD = 0.125

# Sequencer state codes, as read through the STATE register
S_SEARCH = 3
S_CAL_LO = 7
S_DIVIDE = 11
S_RUN = 13
S_ERROR = 15

# Register addresses
A_CONTROL, A_BAND_OVR, A_ICP_OVR, A_STATUS = 0, 1, 2, 3
A_BAND, A_ICP, A_GAIN_LOW, A_GAIN_HIGH, A_STATE = 4, 5, 6, 7, 8

CORNERS = ("typical", "slow_hot", "fast_cold")
NSEL = {24: 0, 28: 1, 32: 2}
HALF_BIT = 0x04


# ----------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------
def case_folder():
    return os.environ.get("LOGIC_CASES", "tests/cases")


def parameters(corner="typical"):
    path = os.path.join(case_folder(), f"loop_{corner}.json")
    return plant.load_parameters(path)


def record(name, **figures):
    path = os.environ.get("LOGIC_SUMMARY")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, **figures}) + "\n")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
class Bench:
    """Drives REFCLK and fb from the plant and checks every cycle."""

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.plant = plant.Plant(params)
        self.period_fs = round(1.0 / params["fref_hz"] / FS)
        self.origin = int(get_sim_time("fs"))
        self.next_ref = self.origin + self.period_fs
        self.events = []
        self.order = 0
        self.reference = True
        self.cycle = 0
        self.violations = []
        self.unknown = 0
        self.low_run = 0
        self.previous = None
        self.states = set()
        self.release_time = None
        self.lock_time = None
        self.outputs = None
        self.trace = []
        self.handles = {"refclk": dut.refclk, "fb": dut.fb, "we": dut.we,
                        "addr": dut.addr, "wdata": dut.wdata}

    # Events ------------------------------------------------------------
    def push(self, time_fs, name, value):
        heapq.heappush(self.events, (int(time_fs), self.order, name, value))
        self.order += 1

    def now(self):
        return int(get_sim_time("fs"))

    async def wait_until(self, time_fs):
        now = self.now()
        if time_fs > now:
            await Timer(time_fs - now, unit="fs")

    async def run_events(self, before):
        while self.events and self.events[0][0] < before:
            time_fs, _, name, value = heapq.heappop(self.events)
            await self.wait_until(time_fs)
            self.handles[name].value = value

    def apply_due(self):
        now = self.now()
        while self.events and self.events[0][0] <= now:
            _, _, name, value = heapq.heappop(self.events)
            self.handles[name].value = value

    # Outputs -----------------------------------------------------------
    def sample(self):
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if value.is_resolvable:
                values[name] = int(value)
            else:
                values[name] = None
                self.unknown += 1
                self.fail(f"{name} unknown")
        return values

    def fail(self, text):
        if len(self.violations) < 20:
            self.violations.append(f"cycle {self.cycle}: {text}")
        else:
            self.violations.append("")

    def check(self, out):
        if any(out[name] is None for name in OUTPUTS):
            return
        on = [name for name in SWITCHES if out[name]]
        if len(on) > 1:
            self.fail(f"{' and '.join(on)} overlap")
        if self.previous is not None:
            for name in on:
                if not self.previous[name] and self.low_run < GAP_CYCLES:
                    self.fail(f"{name} rose {self.low_run} cycles after another switch fell")
        if on and not out["bypass"]:
            self.fail("a filter switch is on with bypass low")
        if out["pfd_rst"] and not out["bypass"]:
            self.fail("bypass low with the loop open")
        if out["bypass"] and not out["pfd_rst"]:
            self.fail("bypass high with the loop closed")
        if out["locked"] and (on or out["pfd_rst"]):
            self.fail("locked with the loop open")
        self.low_run = 0 if on else self.low_run + 1
        self.previous = out

    # One REFCLK period -------------------------------------------------
    async def period(self):
        start = self.next_ref
        await self.run_events(start)
        await self.wait_until(start)
        out = self.sample()
        self.check(out)
        self.outputs = out
        self.trace.append(out)
        state = self.dut.dut.u_sequencer.state.value
        if state.is_resolvable:
            self.states.add(int(state))
        if out["locked"] and self.lock_time is None and self.release_time is not None:
            self.lock_time = start

        if self.reference:
            self.dut.refclk.value = 1
            self.push(start + self.period_fs // 2, "refclk", 0)
        if any(out[name] is None for name in OUTPUTS):
            out = dict(out, **{name: 0 for name in OUTPUTS if out[name] is None})
            out["pfd_rst"] = 1
        edges, frequency = self.plant.step(start * FS, out, self.reference)
        for time_s, level in edges:
            self.push(max(round(time_s / FS), start), "fb", level)
        self.dut.mc_half_fs.value = max(round(2.0 / frequency / FS), 1)
        self.apply_due()
        self.next_ref += self.period_fs
        self.cycle += 1

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.period()
            if until is not None and until(self):
                return True
        return False

    # Reset and registers -----------------------------------------------
    async def reset(self, nsel=None):
        self.dut.rst_n.value = 0
        self.dut.we.value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0
        await self.run(8)
        self.dut.rst_n.value = 1
        self.release_time = self.now()
        await self.run(1)
        if nsel is not None:
            await self.write(A_CONTROL, nsel)

    async def write(self, address, data):
        """Write across one REFCLK rising edge, set and cleared mid-cycle."""
        middle = self.next_ref - self.period_fs // 2
        self.push(middle, "addr", address)
        self.push(middle, "wdata", data)
        self.push(middle, "we", 1)
        self.push(middle + self.period_fs, "we", 0)
        await self.run(5)

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, unit="ps")
        value = self.dut.rdata.value
        return int(value) if value.is_resolvable else None

    # Figures -----------------------------------------------------------
    def lock_us(self):
        if self.lock_time is None:
            return None
        return (self.lock_time - self.release_time) * FS * 1e6

    def report(self):
        return [text for text in self.violations if text]

    def assert_clean(self):
        listed = self.report()
        extra = len(self.violations) - len(listed)
        assert not self.violations, "; ".join(listed) + (f" and {extra} more" if extra else "")


def locked(bench):
    return bench.outputs["locked"] == 1


def ratio_target(ratio, params, half=False):
    return (ratio + 0.5 if half else ratio) * params["fref_hz"]


def control_word(ratio, half=False):
    return NSEL[ratio] | (HALF_BIT if half else 0)


async def gain_count(bench):
    low = await bench.read(A_GAIN_LOW)
    high = await bench.read(A_GAIN_HIGH)
    return low + 256 * high


async def cold_lock(dut, params, ratio, limit_cycles=4000, half=False):
    bench = Bench(dut, params)
    await bench.reset(nsel=control_word(ratio, half) if ratio != 32 or half else None)
    await bench.run(limit_cycles, until=locked)
    return bench


def check_bypass(bench, first, last=None):
    """bypass on every cycle from first: high to the end of the gain count, low after it."""
    trace = bench.trace[first:last]
    end = next((i for i in range(1, len(trace))
                if trace[i - 1]["cal_hi"] == 1 and trace[i]["cal_hi"] == 0), None)
    assert end is not None, f"no gain count ended after cycle {first}"
    low = [first + i for i, out in enumerate(trace[:end]) if out["bypass"] != 1]
    assert not low, f"bypass not high in cycle {low[0]}, before the gain count ended in cycle {first + end}"
    high = [first + i for i, out in enumerate(trace[end:], end) if out["bypass"] != 0]
    assert not high, f"bypass not low in cycle {high[0]}, after the loop closed in cycle {first + end}"
    return first + end


def check_calibration(bench, params, ratio, count, half=False):
    """Band residual and pump code against the plant's own table."""
    out = bench.outputs
    oscillator = plant.Oscillator(params["band_freq_hz"], params["clamp_vdiff_v"])
    target = ratio_target(ratio, params, half)
    residual = oscillator.frequency(out["band"], 0.0) / target - 1.0
    assert abs(residual) <= RESIDUAL_LIMIT, f"band {out['band']} lies {residual:+.2%} from the target"
    expected_count = (oscillator.frequency(out["band"], plant.CAL_VDIFF)
                      - oscillator.frequency(out["band"], -plant.CAL_VDIFF)) * 256 / 8 / params["fref_hz"]
    assert abs(count - expected_count) <= 2, f"gain count {count}, plant gives {expected_count:.1f}"
    carrier = ratio + 0.5 if half else ratio
    code = min(max(math.floor(trim_constant(half) * carrier / count + 0.5) - 1, 0), 31)
    assert out["icp"] == code, f"icp {out['icp']}, expected {code} from count {count}"
    return residual


def trim_constant(half):
    return plant.TRIM_K_HALF if half else plant.TRIM_K


# ----------------------------------------------------------------------
# Cold-start mode for the model bench
# ----------------------------------------------------------------------
if os.environ.get("LOGIC_COLD_PARAMS"):

    @cocotb.test()
    async def cold_start_from_file(dut):
        params = plant.load_parameters(os.environ["LOGIC_COLD_PARAMS"])
        ratio = int(os.environ["LOGIC_COLD_RATIO"])
        half = os.environ.get("LOGIC_COLD_HALF") == "1"
        bench = await cold_lock(dut, params, ratio, half=half)
        lock_us = bench.lock_us()
        record("cold_start_from_file", lock_us=lock_us, band=bench.outputs["band"],
               icp=bench.outputs["icp"], cal_err=bench.outputs["cal_err"], half=bench.outputs["half"])
        bench.assert_clean()
        assert bench.outputs["half"] == int(half), "half output differs from the mode asked for"
        assert lock_us is not None, "no lock within 40 us"

else:

    # ------------------------------------------------------------------
    # Cold start at every corner and ratio
    # ------------------------------------------------------------------
    @cocotb.test()
    @cocotb.parametrize(corner=CORNERS, ratio=(24, 28, 32))
    async def cold_start(dut, corner, ratio):
        params = parameters(corner)
        bench = await cold_lock(dut, params, ratio)
        lock_us = bench.lock_us()
        count = await gain_count(bench)
        record(f"cold_start/{corner}/{ratio}", lock_us=lock_us, band=bench.outputs["band"],
               icp=bench.outputs["icp"], count=count)
        assert lock_us is not None and lock_us <= LOCK_LIMIT_US, f"lock after {lock_us} us"
        await bench.run(8 * 32 * 4)
        assert bench.outputs["locked"] and not bench.outputs["lol"], "lock not held"
        assert not bench.outputs["cal_err"]
        check_calibration(bench, params, ratio, count)
        check_bypass(bench, 0)
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Calibration that must fail
    # ------------------------------------------------------------------
    async def failed_calibration(dut, params, ratio, name):
        bench = Bench(dut, params)
        await bench.reset(nsel=NSEL[ratio] if ratio != 32 else None)
        await bench.run(2500, until=lambda b: b.outputs["cal_err"] == 1)
        assert bench.outputs["cal_err"] == 1, "cal_err never set"
        await bench.run(400)
        out = bench.outputs
        count = await gain_count(bench)
        record(name, count=count, band=out["band"], cal_err=out["cal_err"])
        assert out["pre"] == 1 and out["cal_lo"] == 0 and out["cal_hi"] == 0, "filter not held at precharge"
        assert out["pfd_rst"] == 1 and out["locked"] == 0
        assert S_DIVIDE not in bench.states, "the trim division ran"
        assert S_RUN not in bench.states, "the loop was closed"
        bench.assert_clean()
        return bench

    @cocotb.test()
    async def calibration_out_of_range(dut):
        params = copy.deepcopy(parameters("typical"))
        params["band_freq_hz"] = [[0.55 * f for f in row] for row in params["band_freq_hz"]]
        await failed_calibration(dut, params, 32, "calibration_out_of_range")

    @cocotb.test()
    async def dead_control_path(dut):
        params = copy.deepcopy(parameters("typical"))
        params["band_freq_hz"] = [[row[2]] * 5 for row in params["band_freq_hz"]]
        await failed_calibration(dut, params, 32, "dead_control_path")

    @cocotb.test()
    async def weak_control_path(dut):
        params = copy.deepcopy(parameters("typical"))
        table = []
        for row in params["band_freq_hz"]:
            chord = (row[3] - row[1]) / 0.5 / row[2]
            scale = 0.06 / chord
            table.append([row[2] + (f - row[2]) * scale for f in row])
        params["band_freq_hz"] = table
        await failed_calibration(dut, params, 24, "weak_control_path")

    # ------------------------------------------------------------------
    # Target midway between two bands
    # ------------------------------------------------------------------
    @cocotb.test()
    async def target_between_bands(dut):
        params = copy.deepcopy(parameters("typical"))
        table = params["band_freq_hz"]
        target = ratio_target(32, params)
        below = max(b for b in range(63) if table[b][2] <= target)
        scale = target / math.sqrt(table[below][2] * table[below + 1][2])
        params["band_freq_hz"] = [[scale * f for f in row] for row in table]
        bench = await cold_lock(dut, params, 32)
        count = await gain_count(bench)
        record("target_between_bands", lock_us=bench.lock_us(), band=bench.outputs["band"],
               candidates=[below, below + 1])
        assert bench.lock_us() is not None and bench.lock_us() <= LOCK_LIMIT_US
        assert bench.outputs["band"] in (below, below + 1), f"band {bench.outputs['band']}"
        check_calibration(bench, params, 32, count)
        bench.assert_clean()

    # ------------------------------------------------------------------
    # fb edge on and near the REFCLK edge
    # ------------------------------------------------------------------
    @cocotb.test()
    async def fb_edge_on_reference(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        assert bench.lock_us() is not None
        for offset in (0.0, 60e-12, -60e-12):
            bench.plant.force_fb(bench.next_ref * FS, offset, 0.0)
            await bench.run(100 * 32)
            assert bench.outputs["locked"] == 1, f"lock dropped at {offset * 1e12:+.0f} ps"
            assert bench.outputs["lol"] == 0, f"loss of lock at {offset * 1e12:+.0f} ps"
        record("fb_edge_on_reference", windows=300)
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Frequency errors
    # ------------------------------------------------------------------
    @cocotb.test()
    async def frequency_error_after_lock(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        assert bench.lock_us() is not None
        bench.plant.force_fb(bench.next_ref * FS, 0.0, 0.03)
        onset = bench.cycle
        await bench.run(200, until=lambda b: b.outputs["lol"] == 1)
        detect_us = (bench.cycle - onset) * bench.period_fs * FS * 1e6
        assert bench.outputs["lol"] == 1 and bench.outputs["locked"] == 0, "no loss of lock"
        bench.plant.release_fb()
        restarted = await bench.run(20, until=lambda b: b.outputs["pre"] == 1)
        relock_start = bench.cycle
        await bench.run(4000, until=locked)
        relock_us = (bench.cycle - relock_start) * bench.period_fs * FS * 1e6
        record("frequency_error_after_lock", detect_us=detect_us, relock_us=relock_us)
        assert detect_us <= 1.0, f"loss of lock after {detect_us:.2f} us"
        assert restarted, "no restart from precharge"
        assert bench.outputs["locked"] == 1, "no lock after the restart"
        assert bench.outputs["lol"] == 1, "lol not sticky"
        bench.assert_clean()

    @cocotb.test()
    async def small_frequency_error(dut):
        params = parameters("typical")
        bench = Bench(dut, params)
        await bench.reset()
        await bench.run(3000, until=lambda b: b.outputs["pfd_rst"] == 0)
        bench.plant.force_fb(bench.next_ref * FS, 0.0, 0.005)
        await bench.run(60 * 32, until=locked)
        record("small_frequency_error", windows=60, locked=bench.outputs["locked"])
        assert bench.outputs["locked"] == 0, "lock declared with a 0.5% error"
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Drift after a cold lock
    # ------------------------------------------------------------------
    async def drift(dut, relative, ramp_us):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        assert bench.lock_us() is not None
        bench.plant.set_drift(bench.next_ref * FS, ramp_us * 1e-6, relative)
        await bench.run(int(ramp_us * 100) + 800, until=lambda b: b.outputs["lol"] == 1)
        return bench, params

    @cocotb.test()
    @cocotb.parametrize(relative=(-0.03, 0.03))
    async def drift_holds_lock(dut, relative):
        bench, params = await drift(dut, relative, 10.0)
        out = bench.outputs
        vdiff = bench.plant.vdiff()
        bandwidth, peaking = plant.closed_loop_bandwidth(
            params, out["band"], vdiff, out["icp"], 32, scale=bench.plant.oscillator.scale)
        record(f"drift_holds_lock/{relative:+.2f}", vdiff=vdiff, bw_mhz=bandwidth / 1e6,
               peaking_db=peaking)
        assert out["lol"] == 0 and out["locked"] == 1, f"lock lost at {vdiff:+.3f} V"
        assert bandwidth >= 3.0e6, f"bandwidth {bandwidth / 1e6:.2f} MHz at {vdiff:+.3f} V"
        bench.assert_clean()

    @cocotb.test()
    async def drift_to_clamp(dut):
        bench, params = await drift(dut, -0.09, 10.0)
        assert bench.outputs["lol"] == 1, f"no loss of lock at {bench.plant.vdiff():+.3f} V"
        old_band = bench.outputs["band"]
        await bench.run(4000, until=locked)
        record("drift_to_clamp", band_after=bench.outputs["band"], band_before=old_band)
        assert bench.outputs["locked"] == 1, "no lock after the restart"
        bench.assert_clean()

    # ------------------------------------------------------------------
    # REFCLK lost and back
    # ------------------------------------------------------------------
    @cocotb.test()
    async def reference_lost(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        assert bench.lock_us() is not None
        loss = bench.cycle
        check_bypass(bench, 0, loss)

        bench.reference = False
        await bench.run(200)
        out = bench.outputs
        assert out["locked"] == 0, "locked without REFCLK"
        assert out["pfd_rst"] == 1 and not any(out[name] for name in SWITCHES)

        # bypass must rise within the loss detection and stay up
        rise = next((cycle for cycle in range(loss, bench.cycle)
                     if bench.trace[cycle]["bypass"] == 1), None)
        assert rise is not None, "bypass not raised after the loss of REFCLK"
        assert rise - loss <= BYPASS_RISE_CYCLES, f"bypass raised {rise - loss} cycles after the loss"

        bench.reference = True
        await bench.run(4000, until=locked)
        record("reference_lost", lol=bench.outputs["lol"], relocked=bench.outputs["locked"],
               bypass_rise_cycles=rise - loss)
        assert bench.outputs["locked"] == 1, "no lock after REFCLK returned"
        assert bench.outputs["lol"] == 1, "loss of REFCLK not flagged"
        check_bypass(bench, rise)
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Ratio change while locked
    # ------------------------------------------------------------------
    @cocotb.test()
    async def ratio_change(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        assert bench.lock_us() is not None
        await bench.write(A_CONTROL, NSEL[24])
        pulsed = await bench.run(20, until=lambda b: b.outputs["div_rst"] == 1)
        await bench.run(4000, until=locked)
        count = await gain_count(bench)
        record("ratio_change", band=bench.outputs["band"], icp=bench.outputs["icp"])
        assert pulsed, "no div_rst pulse after the ratio write"
        assert bench.outputs["nsel"] == NSEL[24] and bench.outputs["locked"] == 1
        assert bench.outputs["lol"] == 0, "a ratio write counted as a loss of lock"
        check_calibration(bench, params, 24, count)
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Overrides
    # ------------------------------------------------------------------
    @cocotb.test()
    async def band_override(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        chosen = bench.outputs["band"]
        forced = chosen + 1
        bench.states.clear()
        await bench.write(A_BAND_OVR, 0x80 | forced)
        await bench.run(4000, until=locked)
        record("band_override", band=bench.outputs["band"], forced=forced)
        assert bench.outputs["band"] == forced and bench.outputs["locked"] == 1
        assert S_SEARCH not in bench.states, "band search ran under an override"
        bench.assert_clean()

    @cocotb.test()
    async def pump_override(dut):
        params = parameters("typical")
        bench = Bench(dut, params)
        await bench.reset()
        await bench.write(A_ICP_OVR, 0x80 | 15)
        await bench.run(4000, until=locked)
        record("pump_override", icp=bench.outputs["icp"], lock_us=bench.lock_us())
        assert bench.outputs["icp"] == 15 and bench.outputs["locked"] == 1
        assert S_CAL_LO not in bench.states, "gain count ran under a pump override"
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Register read-back
    # ------------------------------------------------------------------
    @cocotb.test()
    async def register_readback(dut):
        params = parameters("typical")
        bench = Bench(dut, params)
        await bench.reset()
        expected = {A_CONTROL: 0x02, A_BAND_OVR: 0x00, A_ICP_OVR: 0x00}
        for address, value in expected.items():
            assert await bench.read(address) == value, f"reset value at {address}"
        written = {A_CONTROL: 0x01, A_BAND_OVR: 0xAA, A_ICP_OVR: 0x93}
        readable = {A_CONTROL: 0x01, A_BAND_OVR: 0xAA & 0xBF, A_ICP_OVR: 0x93 & 0x9F}
        for address, value in written.items():
            await bench.write(address, value)
        await bench.run(200)
        for address, value in readable.items():
            got = await bench.read(address)
            assert got == value, f"address {address} reads {got}, expected {value}"
        for address in range(9, 16):
            assert await bench.read(address) == 0, f"reserved address {address}"
        assert await bench.read(A_BAND) == 0x2A, "band read-back"
        assert await bench.read(A_ICP) == 0x13, "icp read-back"
        state = await bench.read(A_STATE)
        status = await bench.read(A_STATUS)
        record("register_readback", state=state, status=status)
        assert state == int(dut.dut.u_sequencer.state.value)
        bench.assert_clean()

    # ------------------------------------------------------------------
    # Half-integer ratio
    # ------------------------------------------------------------------
    def check_carrier(bench, params, ratio, half):
        target = ratio_target(ratio, params, half)
        error = bench.plant.last_frequency / target - 1.0
        assert abs(error) <= CARRIER_LIMIT, f"oscillator {error:+.3%} from {target / 1e9:.3f} GHz in lock"

    @cocotb.test()
    @cocotb.parametrize(corner=CORNERS, ratio=(24, 28, 32))
    async def half_cold_start(dut, corner, ratio):
        params = parameters(corner)
        bench = await cold_lock(dut, params, ratio, half=True)
        lock_us = bench.lock_us()
        count = await gain_count(bench)
        record(f"half_cold_start/{corner}/{ratio}", lock_us=lock_us, band=bench.outputs["band"],
               icp=bench.outputs["icp"], count=count)
        assert bench.outputs["half"] == 1, "half output low"
        assert lock_us is not None and lock_us <= LOCK_LIMIT_US, f"lock after {lock_us} us"
        await bench.run(8 * 64 * 4)
        assert bench.outputs["locked"] and not bench.outputs["lol"], "lock not held"
        assert not bench.outputs["cal_err"]
        check_calibration(bench, params, ratio, count, half=True)
        check_carrier(bench, params, ratio, half=True)
        check_bypass(bench, 0)
        bench.assert_clean()

    def uniform_table(chord):
        """Bands 65/64 apart with band 37 at 3.2 GHz and band 38 at 3.25 GHz,
        every band with the same relative chord, so both modes see one gain."""
        return [[3.2e9 * (65 / 64) ** (band - 37) * (1.0 + chord * v) for v in plant.VDIFF_POINTS]
                for band in range(64)]

    @cocotb.test()
    async def half_code_matches_integer(dut):
        params = copy.deepcopy(parameters("typical"))
        params["band_freq_hz"] = uniform_table(UNIFORM_CHORD)
        codes, counts = {}, {}
        for half in (False, True):
            bench = await cold_lock(dut, params, 32, half=half)
            assert bench.lock_us() is not None, f"no lock with half {int(half)}"
            counts[half] = await gain_count(bench)
            codes[half] = bench.outputs["icp"]
            check_calibration(bench, params, 32, counts[half], half=half)
            bench.assert_clean()
        same_gain = math.floor(plant.TRIM_K_HALF * 32 / counts[False] + 0.5) - 1
        record("half_code_matches_integer", counts=[counts[False], counts[True]],
               codes=[codes[False], codes[True]], same_gain_code=same_gain)
        assert abs(counts[True] * 32 - counts[False] * 32.5) <= 32.5, \
            f"gain counts {counts[False]} and {counts[True]} do not scale as N + 0.5"
        assert codes[True] == same_gain, \
            f"half-mode code {codes[True]}, the integer count gives {same_gain} with K_half"

    @cocotb.test()
    async def half_write_in_lock(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32)
        assert bench.lock_us() is not None
        for half in (True, False):
            bench.states.clear()
            await bench.write(A_CONTROL, control_word(32, half))
            pulsed = await bench.run(20, until=lambda b: b.outputs["div_rst"] == 1)
            await bench.run(4000, until=locked)
            count = await gain_count(bench)
            record(f"half_write_in_lock/{int(half)}", band=bench.outputs["band"], icp=bench.outputs["icp"])
            assert pulsed, "no div_rst pulse after the half bit was written"
            assert S_SEARCH in bench.states, "no band search after the write"
            assert bench.outputs["half"] == int(half) and bench.outputs["locked"] == 1
            assert bench.outputs["lol"] == 0, "a write of the half bit counted as a loss of lock"
            check_calibration(bench, params, 32, count, half=half)
            check_carrier(bench, params, 32, half)
        bench.assert_clean()

    @cocotb.test()
    async def half_reference_lost(dut):
        params = parameters("typical")
        bench = await cold_lock(dut, params, 32, half=True)
        assert bench.lock_us() is not None
        loss = bench.cycle

        bench.reference = False
        await bench.run(200)
        out = bench.outputs
        assert out["locked"] == 0, "locked without REFCLK"
        assert out["pfd_rst"] == 1 and not any(out[name] for name in SWITCHES)
        assert out["half"] == 1, "half bit lost with REFCLK"
        rise = next((cycle for cycle in range(loss, bench.cycle)
                     if bench.trace[cycle]["bypass"] == 1), None)
        assert rise is not None and rise - loss <= BYPASS_RISE_CYCLES, "bypass late after the loss of REFCLK"

        bench.reference = True
        await bench.run(4000, until=locked)
        count = await gain_count(bench)
        record("half_reference_lost", lol=bench.outputs["lol"], relocked=bench.outputs["locked"])
        assert bench.outputs["locked"] == 1, "no lock after REFCLK returned"
        assert bench.outputs["lol"] == 1, "loss of REFCLK not flagged"
        check_calibration(bench, params, 32, count, half=True)
        check_carrier(bench, params, 32, half=True)
        check_bypass(bench, rise)
        bench.assert_clean()
