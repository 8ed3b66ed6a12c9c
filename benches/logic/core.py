"""Analog core stand-in for the logic bench"""

import math

from cocotb.clock import Clock
from cocotb.triggers import First, Timer
from cocotb.utils import get_sim_time

from pll import oscillator

REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
VDD = 1.8
VCTRL_HIGH = VDD - 0.6
VCTRL_LOW = 0.6
HOLD_OFFSET = {0: 0.0, 1: -0.3, 2: 0.3}
HOLD_HIGH = 2
PUMP_UNIT = 0.625e-6
KVCO_WINDOW = 512


async def start_reference(dut):
    """Hold reset and the core's returns low, then start the 50 MHz reference."""
    dut.rst_n.value = 0
    dut.cfg_we.value = 0
    dut.cfg_addr.value = 0
    dut.cfg_wdata.value = 0
    dut.vctrl_high.value = 0
    dut.vctrl_low.value = 0
    dut.div_clk.value = 0
    await Timer(1, "ns")
    Clock(dut.ref_clk, 20, unit="ns").start()


def now_seconds():
    return get_sim_time(unit="ps") * 1e-12


def read(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    if hasattr(value, "to_unsigned"):
        return value.to_unsigned()
    return int(value)


class Core:
    """Oscillator, divider, filter and vctrl monitor around pll_ctrl.

    The oscillator's phase is integrated in divided cycles and each half cycle becomes one
    edge of div_clk at its own time. With hold set, vctrl follows the selected level and C1
    follows it through R. With hold clear and a pump code, the detector's mean current
    drives the filter. The ring sees the band code through the band bank's gate filter, at
    once while hold is set and with the filter's time constant while it is clear.
    """

    def __init__(self, dut, model, loop, ref_start, temperature=27.0):
        self.dut = dut
        self.model = model
        self.resistance = loop["resistance"]
        self.capacitance = loop["c1"]
        self.gate_share = loop["gate_share"]
        self.phase_offset = loop["phase_offset"]
        self.bank_filter_tau = loop["bank_filter_tau"]
        if not (math.isfinite(self.bank_filter_tau) and self.bank_filter_tau > 0):
            raise ValueError(f"bank_filter_tau must be positive, got {self.bank_filter_tau}")
        self.ref_start = ref_start
        self.temperature = temperature
        self.vctrl = model.vcm
        self.vc1 = model.vcm
        self.sensed = 0.0
        self.phase = 0.0
        self.half = 0
        self.time = now_seconds()
        self.enabled = False
        self.pfd_base = None
        self.edges = []
        self.controls = None
        self.forced_div_hz = None
        self.count_offset = 0
        self.drift_start = None
        self.drift_pct_per_us = 0.0
        self.drift_offset_pct = 0.0
        self.band_level = None
        self.ramp = None
        self.phase_target = None
        self.vctrl_range = [VDD, 0.0]
        self.illegal = []

    def clear_edges(self):
        self.edges = []

    def drift_now_pct(self, now):
        if self.drift_start is None:
            return 0.0
        return self.drift_offset_pct + self.drift_pct_per_us * max(now - self.drift_start, 0.0) * 1e6

    def set_drift_rate(self, now, pct_per_us):
        """Change the imposed drift's rate from now on, keeping the drift reached so far."""
        self.drift_offset_pct = self.drift_now_pct(now)
        self.drift_start = now
        self.drift_pct_per_us = pct_per_us

    def temperature_now(self, now):
        if self.ramp is None:
            return self.temperature
        start, duration, cold, hot = self.ramp
        share = min(max((now - start) / duration, 0.0), 1.0)
        return cold + (hot - cold) * share

    def read_controls(self):
        dut = self.dut
        names = ("enable", "hold", "hold_sel", "step_up", "step_down", "sense_short",
                 "sense_hold", "band", "trim", "trim_range", "cp_code", "div_n")
        values = {name: read(getattr(dut, name)) for name in names}
        if any(value is None for value in values.values()):
            return None
        return values

    def oscillator_mhz(self, controls, now):
        step = controls["step_up"] - controls["step_down"]
        if controls["step_up"] and controls["step_down"]:
            self.illegal.append("step_up and step_down together")
            step = 0
        compensated = bool(controls["sense_hold"]) and not controls["sense_short"]
        band = controls["band"] if self.band_level is None else self.band_level
        frequency = self.model.frequency_mhz(
            band, self.vctrl, controls["trim"], step,
            self.temperature_now(now), compensated, self.sensed, controls["trim_range"])
        return frequency * (1 + self.drift_now_pct(now) / 100)

    def divided_hz(self, controls, now):
        if self.forced_div_hz is not None:
            return self.forced_div_hz
        frequency = self.oscillator_mhz(controls, now) * 1e6 / controls["div_n"]
        if self.count_offset and controls["hold"] and controls["hold_sel"] == HOLD_HIGH:
            frequency += self.count_offset / (KVCO_WINDOW * REF_PERIOD)
        return frequency

    def ref_phase(self, now):
        return (now - self.ref_start - self.phase_offset) / REF_PERIOD

    def advance(self, now):
        """Integrate the core from the last update to now with the controls then in force."""
        span = now - self.time
        self.time = now
        controls = self.controls
        if span <= 0 or controls is None:
            return

        # Settle the sensing average
        if controls["sense_short"]:
            self.sensed *= math.exp(-span / (self.model.sense_short_us * 1e-6))
        elif not controls["sense_hold"]:
            self.sensed *= math.exp(-span / (self.model.sense_average_us * 1e-6))

        # Advance the oscillator
        if self.enabled:
            self.phase += self.divided_hz(controls, now - span) * span

        # Pass the band through the gate filter
        if self.band_level is None:
            self.band_level = float(controls["band"])
        self.band_level = oscillator.lagged_band(self.band_level, controls["band"], span,
                                                 self.bank_filter_tau, controls["hold"])

        # Hold or pump the filter
        if controls["hold"]:
            self.pfd_base = None
            target = self.model.vcm + HOLD_OFFSET.get(controls["hold_sel"], 0.0)
            tau = self.resistance * self.capacitance
            self.vc1 = target + (self.vc1 - target) * math.exp(-span / tau)
            self.hold_vctrl(controls)
        elif controls["cp_code"]:
            reference = self.ref_phase(now)
            if self.pfd_base is None:
                self.pfd_base = math.floor(reference - self.phase)
            error = reference - self.phase - self.pfd_base
            while error > 1:
                self.pfd_base += 1
                error -= 1
            while error < -1:
                self.pfd_base -= 1
                error += 1
            current = controls["cp_code"] * PUMP_UNIT * error
            self.vc1 = min(max(self.vc1 + current * span / self.capacitance, 0.0), VDD)
            self.vctrl = min(max(self.vc1 + current * self.resistance, 0.0), VDD)
        if not controls["hold"] and controls["enable"]:
            self.vctrl_range[0] = min(self.vctrl_range[0], self.vctrl)
            self.vctrl_range[1] = max(self.vctrl_range[1], self.vctrl)

    def hold_vctrl(self, controls):
        target = self.model.vcm + HOLD_OFFSET.get(controls["hold_sel"], 0.0)
        self.vctrl = target + (self.vc1 - target) * self.gate_share

    def update_monitor(self):
        high = int(self.vctrl > VCTRL_HIGH)
        low = int(self.vctrl < VCTRL_LOW)
        if self.dut.vctrl_high.value != high:
            self.dut.vctrl_high.value = high
        if self.dut.vctrl_low.value != low:
            self.dut.vctrl_low.value = low

    def align_phase(self, target_time):
        """Delay the ring by less than a cycle so that a rising edge falls at target_time."""
        self.phase_target = target_time

    async def run(self):
        dut = self.dut
        dut.div_clk.value = 0
        while True:
            now = now_seconds()
            self.advance(now)
            controls = self.read_controls()
            self.controls = controls
            if controls and controls["hold"]:
                self.hold_vctrl(controls)
                self.band_level = float(controls["band"])
            enabled = bool(controls and controls["enable"] and controls["div_n"])
            if enabled and not self.enabled:
                self.sensed = self.model.sense_initial_pct
            self.enabled = enabled
            self.update_monitor()
            if not enabled:
                dut.div_clk.value = 0
                await Timer(20, "ns")
                continue

            frequency = self.divided_hz(controls, now)
            if frequency <= 0:
                await Timer(20, "ns")
                continue

            # Move the next rising edge onto the requested time
            if self.phase_target is not None and self.phase_target > now:
                ahead = self.phase + (self.phase_target - now) * frequency
                self.phase -= ahead - math.floor(ahead)
                self.phase_target = None

            next_phase = (self.half + 1) / 2
            wait = max(next_phase - self.phase, 0.0) / frequency
            wait_ps = max(1, round((now + wait) * 1e12) - round(now * 1e12))
            await Timer(wait_ps, "ps")
            now = now_seconds()
            # Keep the phase that the rounded wait gave, so that the rounding to 1 ps does not
            # pile up from one half cycle to the next and shift the divided frequency
            self.advance(now)
            self.half += 1
            rising = self.half % 2 == 0
            dut.div_clk.value = int(rising)
            if rising:
                self.edges.append(now)


async def wait_for(signal, value, timeout_us):
    """Wait until a signal takes a value; return False on the time-out."""
    deadline = now_seconds() + timeout_us * 1e-6
    while read(signal) != value:
        remaining = deadline - now_seconds()
        if remaining <= 0:
            return False
        await First(signal.value_change, Timer(max(1, round(remaining * 1e12)), "ps"))
    return True
