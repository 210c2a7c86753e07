"""cocotb bench of goltick_gate around the ring and mirror models."""
import json
import os

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, ReadWrite, RisingEdge, Timer
from cocotb.types import Logic

from ring_model import Mirror, Ring, level, now_ps

STAGE_PS = 200
TIMEOUT_LIMIT_NS = 20
SLOWEST_PERIOD_PS = 2860        # 350 MHz
BIG = 10**12

PHASES = [0.05 + 0.1 * step for step in range(10)]
PD_PHASES = [0.025 + 0.05 * step for step in range(20)]
PD_WIDTHS_PS = [200, 1000, 5000, 20000]


class Bench:
    """Stimulus, monitors and the tally of checks, kept across the tests of one simulation."""

    current = None

    def __init__(self, dut):
        self.dut = dut
        self.ring = Ring(dut, STAGE_PS)
        self.ring.listeners.append(self._on_clk)
        self.mirror = Mirror(dut)
        self.checks = 0
        self.failed = []
        self.section = ""
        self.excused = False

        self.t_clk_rise = -1
        self.t_clk_fall = -1
        self.t_gclk_rise = -1
        self.t_gclk_fall = -1
        self.t_pd_fall = -1
        self.t_bias_fall = -1
        self.t_sleep_fall = -1
        self.t_sleep_rise = -1
        self.edges = 0
        self.clear_pulse_record()

        self.clken_bad_phase = 0
        self.sleep_early = 0
        self.sleep_fell_with_pd = 0
        self.run_with_request = 0
        self.clk_while_sleep = 0
        self.last = {}

    @classmethod
    def get(cls, dut, section):
        """The bench of this simulation, its models and monitors started again for a new test."""
        if cls.current is None:
            cls.current = Bench(dut)
        bench = cls.current
        bench.section = section
        cocotb.start_soon(bench.ring.run())
        cocotb.start_soon(bench.mirror.run())
        cocotb.start_soon(bench._watch())
        return bench

    @property
    def period(self):
        return self.ring.period_ps

    def set_clock(self, period_ps):
        self.ring.stage_ps = period_ps // 10

    def check(self, ok, what):
        self.checks += 1
        stamp = f"{now_ps() / 1000:10.3f} ns  {self.section}: {what}"
        if ok:
            self.dut._log.info("PASS %s", stamp)
        else:
            self.failed.append(stamp)
            self.dut._log.error("FAIL %s", stamp)

    def save(self):
        path = os.environ.get("GATE_TB_CHECKS")
        if path:
            with open(path, "w") as f:
                json.dump({"checks": self.checks, "failed": self.failed}, f, indent=1)

    def clear_pulse_record(self):
        self.min_gclk_hi = BIG
        self.min_gclk_lo = BIG
        self.t_gclk_fall = -1

    # monitors

    def _on_clk(self, clk, held):
        now = now_ps()
        if clk:
            self.t_clk_rise = now
            if level(self.dut.run) == 1:
                self.edges += 1
            if level(self.dut.sleep) == 1 and not held:
                self.clk_while_sleep += 1
        else:
            self.t_clk_fall = now

    async def _watch(self):
        dut = self.dut
        names = ("clk", "clk_en", "run", "sleep", "pd", "bias_ok")
        while True:
            await First(*(getattr(dut, name).value_change for name in names))
            await ReadOnly()
            now = now_ps()
            value = {name: level(getattr(dut, name)) for name in names}
            value["gclk"] = int(value["clk"] == 1 and value["clk_en"] == 1)
            last = self.last
            self.last = value
            if not last:
                continue

            def rose(name):
                return last[name] != 1 and value[name] == 1

            def fell(name):
                return last[name] == 1 and value[name] == 0

            if fell("pd"):
                self.t_pd_fall = now
            if fell("bias_ok"):
                self.t_bias_fall = now
            if fell("sleep"):
                self.t_sleep_fall = now
                if value["pd"] == 1:
                    self.sleep_fell_with_pd += 1
            if rose("sleep"):
                self.t_sleep_rise = now
            if rose("run"):
                self.edges = 0
                if not self.excused and (level(dut.request) != 0 or value["bias_ok"] != 1):
                    self.run_with_request += 1
            if last["clk_en"] != value["clk_en"] and value["clk"] == 1 and not self.excused and now > 0:
                self.clken_bad_phase += 1
            if rose("sleep") and not self.excused and (value["run"] != 0 or value["clk_en"] != 0):
                self.sleep_early += 1
            if rose("gclk"):
                if self.t_gclk_fall >= 0 and not self.excused:
                    self.min_gclk_lo = min(self.min_gclk_lo, now - self.t_gclk_fall)
                self.t_gclk_rise = now
            if fell("gclk"):
                if not self.excused:
                    self.min_gclk_hi = min(self.min_gclk_hi, now - self.t_gclk_rise)
                self.t_gclk_fall = now

    # waits, each bounded; a wait that runs out is a failed check

    async def edge(self, trigger_type, handle, max_ps, what):
        fired = await First(trigger_type(handle), Timer(max_ps, "ps"))
        if isinstance(fired, Timer):
            self.check(False, f"{what}: timed out")
            return False
        return True

    async def level_of(self, handle, value, max_ps):
        """Waits for a level, at most max_ps; True if it came."""
        deadline = now_ps() + max_ps
        while level(handle) != value:
            left = deadline - now_ps()
            if left <= 0:
                return False
            await First(handle.value_change, Timer(left, "ps"))
        return True

    async def wait_edges(self, count):
        for _ in range(count):
            if not await self.edge(RisingEdge, self.dut.clk, 4 * self.period, "CLK edge"):
                return

    async def settle(self):
        await Timer(1, "ps")

    def parked_low(self):
        return level(self.dut.clk) == 0

    # sequences

    async def en_stop(self, edges, phase):
        """Stops with EN at a phase of CLK (share of a period after a rising edge), after a number of edges."""
        dut = self.dut
        tag = f"EN stop after {edges} edges at phase {phase:.2f} T"
        self.clear_pulse_record()
        dut.en.value = 1
        await self.settle()
        self.check(level(dut.run) == 1, f"{tag}: RUN set at once by EN")
        await self.wait_edges(edges)
        await Timer(round(phase * self.period), "ps")
        dut.en.value = 0
        t_en = now_ps()
        if not await self.edge(FallingEdge, dut.run, 2 * self.period, f"{tag}: RUN falls"):
            return
        t_run_fall = now_ps()
        had_en = level(dut.clk_en) == 1
        self.check(t_run_fall == self.t_clk_rise and self.t_clk_rise > t_en,
                   f"{tag}: RUN falls on the first rising CLK edge after EN falls")
        await self.settle()
        self.check(level(dut.count) == 0 and level(dut.done) == 0, f"{tag}: counter cleared while RUN is low")
        if had_en:
            if await self.edge(FallingEdge, dut.clk_en, 2 * self.period, f"{tag}: CLK_EN falls"):
                t_ce_fall = now_ps()
                self.check(t_ce_fall == self.t_clk_fall and t_run_fall < t_ce_fall < t_run_fall + self.period,
                           f"{tag}: CLK_EN falls on the falling CLK edge after RUN falls")
        else:
            await Timer(self.period, "ps")
            self.check(level(dut.clk_en) == 0, f"{tag}: CLK_EN stayed low (fewer than eight edges)")
        await Timer(3 * self.period, "ps")
        self.check(self.parked_low() and self.t_clk_fall - t_run_fall < self.period,
                   f"{tag}: CLK parked low after the last whole pulse")
        self.check(level(dut.sleep) == 0, f"{tag}: SLEEP stays low (bias on for the next wake)")
        if had_en:
            self.check(self.min_gclk_hi == self.period // 2 and self.min_gclk_lo >= self.period // 2,
                       f"{tag}: GCLK pulses whole (narrowest high and low = T/2)")
        else:
            self.check(self.min_gclk_hi == BIG, f"{tag}: no GCLK pulse")

    async def wake(self, tag):
        dut = self.dut
        dut.en.value = 1
        await self.settle()
        self.check(level(dut.run) == 1, f"{tag}: RUN set at once")
        if not await self.edge(RisingEdge, dut.clk_en, 12 * self.period, f"{tag}: CLK_EN rises"):
            return
        self.check(self.edges == 8 and now_ps() == self.t_clk_fall,
                   f"{tag}: CLK_EN rises on the falling edge after the 8th rising CLK edge")
        await RisingEdge(dut.clk)
        await ReadOnly()
        self.check(level(dut.clk_en) == 1 and self.edges == 9,
                   f"{tag}: first GCLK rising edge is the 9th rising CLK edge")
        await self.wait_edges(4)
        await self.settle()
        self.check(level(dut.done) == 1 and level(dut.count) == 0, f"{tag}: counter stopped at DONE")

    async def stop_and_park(self):
        self.dut.en.value = 0
        await self.edge(FallingEdge, self.dut.clk_en, 3 * self.period, "stop: CLK_EN falls")
        await Timer(3 * self.period, "ps")

    async def wait_restart(self):
        """Waits for the mirror's drop of BIAS_OK, then for its return."""
        await self.level_of(self.dut.bias_ok, 0, 10000)
        await self.level_of(self.dut.bias_ok, 1, (Mirror.TIMER_NS + 10) * 1000)

    async def pd_while_running(self, edges, phase, width_ps, tag):
        """A PD edge while the clock runs with EN high.

        The last pulse stays whole, SLEEP rises only once CLK_EN is low, the request is held
        until BIAS_OK drops, then the clock restarts in full.
        """
        dut = self.dut
        period = self.period
        dut.en.value = 1
        await self.level_of(dut.clk_en, 1, 30 * period)
        await self.wait_edges(edges)
        await Timer(round(phase * period), "ps")
        self.clear_pulse_record()
        dut.pd.value = 1
        t_pd = now_ps()
        if width_ps:
            await Timer(width_ps, "ps")
            dut.pd.value = 0
        if self.t_sleep_rise < t_pd:
            await self.level_of(dut.sleep, 1, 4 * period + 500)
        await self.settle()
        self.check(self.t_sleep_rise >= t_pd and level(dut.run) == 0 and level(dut.clk_en) == 0,
                   f"{tag}: SLEEP rises, with RUN and CLK_EN low")
        self.check(self.t_gclk_fall - t_pd <= 2 * period and level(dut.clk_en) == 0,
                   f"{tag}: GCLK low within 2 periods of PD")
        half = period / 2
        if self.min_gclk_lo == BIG:
            self.check(self.min_gclk_hi >= 0.9 * half,
                       f"{tag}: narrowest GCLK pulse {100 * self.min_gclk_hi / half:.0f}% of a half-period")
        else:
            self.check(self.min_gclk_hi >= 0.9 * half and self.min_gclk_lo >= 0.9 * half,
                       f"{tag}: narrowest GCLK pulse {100 * self.min_gclk_hi / half:.0f}% high, "
                       f"{100 * self.min_gclk_lo / half:.0f}% low of a half-period")
        if not width_ps:
            await Timer(2 * Mirror.TIMER_NS, "ns")
            self.check(level(dut.sleep) == 1 and level(dut.bias_ok) == 0 and level(dut.run) == 0
                       and self.parked_low(), f"{tag}: SLEEP held, bias down and ring parked while PD is high")
            dut.pd.value = 0
        await self.level_of(dut.bias_ok, 0, 10000)
        await self.level_of(dut.sleep, 0, 5000)
        await self.settle()
        self.check(level(dut.sleep) == 0 and self.t_bias_fall > t_pd and self.t_pd_fall > t_pd
                   and self.t_sleep_fall == max(self.t_pd_fall, self.t_bias_fall),
                   f"{tag}: request held until PD is low and BIAS_OK is down, then SLEEP falls")
        self.check(level(dut.run) == 0, f"{tag}: RUN stays low while BIAS_OK is low")
        await self.level_of(dut.bias_ok, 1, (Mirror.TIMER_NS + 10) * 1000)
        await self.settle()
        self.check(level(dut.run) == 1 and level(dut.bias_ok) == 1, f"{tag}: RUN set again by EN once BIAS_OK is back")
        await self.level_of(dut.clk_en, 1, 12 * period)
        self.check(level(dut.clk_en) == 1 and self.edges == 8, f"{tag}: restart counts eight edges again")
        await self.stop_and_park()

    async def power_up_flops_set(self, pd):
        """Every flop and the latch power up set, PD at a level, then BIAS_OK low clears them."""
        dut = self.dut
        self.excused = True
        dut.bias_ok.value = Logic("X")
        dut.pd.value = Logic("X")
        dut.u_run.q.value = 1
        dut.count.value = 7
        dut.done.value = 1
        dut.clk_en.value = 1
        dut.u_request.q.value = 1
        await Timer(500, "ps")
        dut.pd.value = pd
        await Timer(500, "ps")
        dut.bias_ok.value = 0
        await self.settle()


@cocotb.test()
async def power_up(dut):
    """Flops set at power-up with PD low; the modes with BIAS_OK low and with PD high."""
    bench = Bench.get(dut, "power-up")
    dut.en.value = 0
    await bench.power_up_flops_set(0)
    bench.check(level(dut.run) == 0 and level(dut.clk_en) == 0 and level(dut.count) == 0
                and level(dut.done) == 0 and level(dut.request) == 0,
                "flops set, PD low, BIAS_OK low: RUN, CLK_EN, counter and request cleared at once")
    bench.check(level(dut.sleep) == 0, "PD low: SLEEP low, bias starting")
    await Timer(5 * bench.period, "ps")
    bench.check(bench.parked_low(), "ring parked, CLK low")
    dut.en.value = 1
    await Timer(5 * bench.period, "ps")
    bench.check(level(dut.run) == 0 and bench.parked_low() and level(dut.clk_en) == 0 and level(dut.sleep) == 0,
                "mode PD 0, BIAS_OK 0: RUN stays low with EN high, ring parked, bias starting")
    dut.en.value = 0
    bench.excused = False

    bench.section = "bias start"
    dut.pd.value = 1
    await bench.settle()
    bench.check(level(dut.sleep) == 1, "PD while BIAS_OK is low: SLEEP at once")
    await Timer(2 * bench.period, "ps")
    dut.en.value = 1
    await Timer(2 * bench.period, "ps")
    bench.check(level(dut.run) == 0 and bench.parked_low() and level(dut.sleep) == 1,
                "mode PD 1: ring parked, SLEEP high, EN ignored")
    dut.pd.value = 0
    await bench.settle()
    bench.check(level(dut.sleep) == 0 and level(dut.request) == 0,
                "PD falls while BIAS_OK is low: request cleared, SLEEP falls at once")
    await Timer(5 * bench.period, "ps")
    bench.check(level(dut.run) == 0 and level(dut.clk_en) == 0, "PD falls with EN high, BIAS_OK low: RUN low")
    dut.bias_ok.value = 1
    await bench.settle()
    bench.check(level(dut.run) == 1, "BIAS_OK rises with EN high: RUN set at once")
    if await bench.edge(RisingEdge, dut.clk_en, 12 * bench.period, "CLK_EN rises"):
        bench.check(bench.edges == 8 and now_ps() == bench.t_clk_fall,
                    "wake after bias start: CLK_EN on the falling edge after the 8th rising edge")
    await Timer(10 * bench.period, "ps")
    bench.check(level(dut.sleep) == 0 and level(dut.clk_en) == 1, "mode EN 1, BIAS_OK 1: running, clock passed, SLEEP low")
    await bench.stop_and_park()
    bench.check(bench.parked_low() and level(dut.sleep) == 0, "mode EN 0: ring parked, bias kept on")

    bench.section = "short PD with BIAS_OK low"
    dut.bias_ok.value = 0
    await Timer(1, "ns")
    dut.pd.value = 1
    await ReadWrite()
    dut.pd.value = 0
    await bench.settle()
    bench.check(level(dut.sleep) == 0 and level(dut.request) == 0 and level(dut.run) == 0,
                "zero-width PD: nothing held")
    dut.pd.value = 1
    await Timer(200, "ps")
    dut.pd.value = 0
    await bench.settle()
    bench.check(level(dut.sleep) == 0 and level(dut.request) == 0, "0.2 ns PD: request cleared once PD is low")
    dut.bias_ok.value = 1
    await Timer(2 * bench.period, "ps")
    bench.save()


@cocotb.test()
async def wake_and_en_stops(dut):
    """The ninth edge, and EN stops at ten phases after 3, 8 and 12 edges."""
    bench = Bench.get(dut, "wake")
    await bench.wake("wake")
    await bench.stop_and_park()
    bench.section = "EN stops"
    for phase in PHASES:
        for edges in (12, 3, 8):
            await bench.en_stop(edges, phase)
            await Timer(2 * bench.period, "ps")
    bench.save()


@cocotb.test()
async def en_edge_cases(dut):
    """EN back high right after a stop, and an EN pulse shorter than half a period."""
    bench = Bench.get(dut, "quick restart")
    period = bench.period
    dut.en.value = 1
    await bench.wait_edges(15)
    await Timer(3 * period // 10, "ps")
    dut.en.value = 0
    if await bench.edge(FallingEdge, dut.run, 2 * period, "RUN falls"):
        await Timer(period // 10, "ps")
        dut.en.value = 1
        await bench.settle()
        bench.check(level(dut.run) == 1, "RUN set again while CLK is high")
        if await bench.edge(FallingEdge, dut.clk_en, 2 * period, "CLK_EN falls"):
            bench.check(now_ps() == bench.t_clk_fall, "CLK_EN falls on the falling edge after RUN fell")
        if await bench.edge(RisingEdge, dut.clk_en, 12 * period, "CLK_EN rises"):
            bench.check(bench.edges == 8, "CLK_EN rises again only after eight more edges")
    await bench.stop_and_park()

    bench.section = "short EN pulse"
    dut.en.value = 1
    await Timer(period // 5, "ps")
    dut.en.value = 0
    await bench.settle()
    bench.check(level(dut.run) == 1, "RUN held until a rising CLK edge")
    if await bench.edge(FallingEdge, dut.run, 2 * period, "RUN falls"):
        bench.check(now_ps() == bench.t_clk_rise, "RUN falls on the first rising CLK edge")
    await Timer(3 * period, "ps")
    bench.check(bench.parked_low() and level(dut.clk_en) == 0, "one whole CLK pulse, CLK_EN low, parked")
    bench.save()


@cocotb.test()
async def pd_at_any_time(dut):
    """PD held from twenty phases at 500 and 350 MHz, PD pulses of 0.2 to 20 ns, PD before the ninth edge."""
    bench = Bench.get(dut, "PD held")
    bench.mirror.enabled = True
    for period in (2000, SLOWEST_PERIOD_PS):
        bench.set_clock(period)
        for step, phase in enumerate(PD_PHASES):
            await bench.pd_while_running(10 + step % 3, phase, 0,
                                         f"{1e6 / bench.period:.0f} MHz, phase {phase:.3f} T")
    bench.set_clock(2000)

    bench.section = "PD pulse"
    for width in PD_WIDTHS_PS:
        for phase in (0.1, 0.4, 0.7):
            await bench.pd_while_running(10, phase, width, f"{width / 1000:.1f} ns at phase {phase:.1f} T")

    bench.section = "PD before the ninth edge"
    dut.en.value = 1
    await bench.wait_edges(3)
    await Timer(3 * bench.period // 10, "ps")
    bench.clear_pulse_record()
    dut.pd.value = 1
    await Timer(500, "ps")
    dut.pd.value = 0
    await bench.level_of(dut.sleep, 1, 2 * bench.period)
    bench.check(level(dut.sleep) == 1 and level(dut.run) == 0 and level(dut.clk_en) == 0
                and bench.min_gclk_hi == BIG, "SLEEP within a period, no GCLK pulse")
    await bench.wait_restart()
    await bench.level_of(dut.clk_en, 1, 12 * bench.period)
    bench.check(level(dut.clk_en) == 1 and bench.edges == 8, "restart counts eight edges")
    await bench.stop_and_park()

    bench.section = "EN with a request held"
    dut.pd.value = 1
    await Timer(1, "ns")
    dut.pd.value = 0
    dut.en.value = 1
    await bench.settle()
    bench.check(level(dut.run) == 0, "EN rising while a request is held: RUN not set")
    await bench.wait_restart()
    await bench.settle()
    bench.check(level(dut.run) == 1, "EN held through the request: RUN set once BIAS_OK is back")
    await bench.level_of(dut.clk_en, 1, 12 * bench.period)
    await bench.stop_and_park()
    bench.mirror.enabled = False
    bench.save()


@cocotb.test()
async def stopped_clock(dut):
    """PD with the clock stopped and CLK_EN high: SLEEP by the timeout, held low and held high."""
    bench = Bench.get(dut, "clock stopped")
    period = bench.period
    for held in (0, 1):
        tag = "held high" if held else "held low"
        dut.en.value = 1
        await bench.level_of(dut.clk_en, 1, 12 * period)
        await bench.wait_edges(3)
        await Timer(period // 4 if held else 3 * period // 4, "ps")
        bench.excused = True
        bench.ring.hold(level(dut.clk))
        await Timer(period, "ps")
        dut.pd.value = 1
        t_pd = now_ps()
        await bench.level_of(dut.sleep, 1, 2 * TIMEOUT_LIMIT_NS * 1000)
        delay = now_ps() - t_pd
        bench.check(level(dut.sleep) == 1 and 1.5 * SLOWEST_PERIOD_PS <= delay <= TIMEOUT_LIMIT_NS * 1000,
                    f"{tag}: SLEEP {delay / 1000:.2f} ns after PD (after the slowest normal stop, within 20 ns)")
        bench.check(level(dut.clk_en) == 1 and level(dut.run) == 1, f"{tag}: SLEEP came by the timeout, CLK_EN still high")
        await Timer(5, "ns")
        dut.bias_ok.value = 0
        await bench.settle()
        bench.check(level(dut.run) == 0 and level(dut.clk_en) == 0 and level(dut.sleep) == 1,
                    f"{tag}: BIAS_OK drop clears RUN and CLK_EN, SLEEP held")
        bench.ring.hold(None)
        dut.pd.value = 0
        await bench.settle()
        bench.check(level(dut.sleep) == 0 and bench.parked_low(), f"{tag}: PD low with BIAS_OK low: SLEEP falls, ring parked")
        dut.en.value = 0
        await Timer(2 * period, "ps")
        dut.bias_ok.value = 1
        bench.excused = False
        await Timer(2 * period, "ps")
    bench.save()


@cocotb.test()
async def bias_ok_falls(dut):
    """BIAS_OK falling while the clock runs, then power-up with the flops set and PD high."""
    bench = Bench.get(dut, "BIAS_OK falls")
    period = bench.period
    dut.en.value = 1
    await bench.wait_edges(11)
    await Timer(3 * period // 10, "ps")
    bench.excused = True
    dut.bias_ok.value = 0
    await bench.settle()
    bench.check(level(dut.run) == 0 and level(dut.clk_en) == 0 and level(dut.count) == 0 and level(dut.done) == 0,
                "while running: RUN, CLK_EN, counter cleared at once")
    bench.check(level(dut.sleep) == 0, "while running, PD low: SLEEP stays low")
    await Timer(3 * period, "ps")
    bench.check(bench.parked_low(), "ring parked")
    dut.bias_ok.value = 1
    await bench.settle()
    bench.check(level(dut.run) == 1, "back with EN high: RUN set at once")
    bench.excused = False
    if await bench.edge(RisingEdge, dut.clk_en, 12 * period, "CLK_EN rises"):
        bench.check(bench.edges == 8, "counts eight edges again")
    await bench.stop_and_park()

    bench.section = "power-up with PD high"
    await bench.power_up_flops_set(1)
    bench.check(level(dut.run) == 0 and level(dut.clk_en) == 0 and level(dut.count) == 0 and level(dut.done) == 0,
                "flops set, PD high, BIAS_OK low: RUN, CLK_EN and counter cleared at once")
    bench.check(level(dut.request) == 1 and level(dut.sleep) == 1, "request held, SLEEP high")
    await Timer(2 * period, "ps")
    dut.pd.value = 0
    await bench.settle()
    bench.check(level(dut.sleep) == 0 and level(dut.request) == 0, "PD falls with BIAS_OK low: request cleared")
    await Timer(5 * period, "ps")
    bench.check(level(dut.run) == 0 and bench.parked_low() and level(dut.clk_en) == 0,
                "PD falls with EN low: ring stays parked")
    bench.excused = False
    bench.save()


@cocotb.test()
async def whole_run(dut):
    """What the monitors saw over every test before this one."""
    bench = Bench.get(dut, "whole run")
    bench.check(bench.clken_bad_phase == 0,
                "CLK_EN never changed while CLK was high (outside BIAS_OK clears and held clocks)")
    bench.check(bench.sleep_early == 0, "SLEEP never rose before RUN and CLK_EN were low (outside the held clocks)")
    bench.check(bench.sleep_fell_with_pd == 0, "SLEEP never fell while PD was high")
    bench.check(bench.run_with_request == 0, "RUN never set while a request was held or BIAS_OK low")
    bench.check(bench.clk_while_sleep == 0, "no CLK edge while SLEEP was high")
    bench.save()
