"""Event model of goltick_ring around the gate: five inertial stages, the mirror's BIAS_OK timer."""
import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, Timer

PARKED = (1, 0, 1, 0, 1)


def level(handle):
    """1 or 0, or None while the signal is unknown."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def now_ps():
    return round(get_sim_time("ps"))


class Ring:
    """Stage 1 is a NAND of RUN with the feedback, CLK the inverted tap of stage 5.

    Stage delays are inertial, as a starved stage swallows a pulse shorter than its delay.
    SLEEP clamps every node to its parked level, as the ring's clamps do.
    """

    def __init__(self, dut, stage_ps):
        self.dut = dut
        self.stage_ps = stage_ps
        self.nodes = list(PARKED)
        self.pending = [None] * 5
        self.hold_level = None
        self.clk = 0
        self.poke = Event()
        self.listeners = []
        dut.clk.value = 0

    @property
    def period_ps(self):
        return 10 * self.stage_ps

    def hold(self, value):
        """Stands for a clock that has stopped: CLK held at a level, None lets it go."""
        self.hold_level = value
        self.poke.set()

    def _targets(self):
        run = level(self.dut.run) == 1
        sleep = level(self.dut.sleep) == 1
        if sleep:
            return list(PARKED)
        first = 0 if (run and self.nodes[4]) else 1
        return [first] + [1 - node for node in self.nodes[:4]]

    def _drive(self):
        clk = (1 - self.nodes[4]) if self.hold_level is None else self.hold_level
        if clk != self.clk:
            self.clk = clk
            # RUN still holds its value from before this edge here
            for listener in self.listeners:
                listener(clk, self.hold_level is not None)
            self.dut.clk.value = clk

    async def run(self):
        while True:
            now = now_ps()
            for index, event in enumerate(self.pending):
                if event and event[0] <= now:
                    self.nodes[index] = event[1]
                    self.pending[index] = None
            self._drive()

            for index, target in enumerate(self._targets()):
                if target == self.nodes[index]:
                    self.pending[index] = None
                elif self.pending[index] is None or self.pending[index][1] != target:
                    self.pending[index] = (now + self.stage_ps, target)

            self.poke.clear()
            waits = [self.dut.run.value_change, self.dut.sleep.value_change, self.poke.wait()]
            due = [event[0] for event in self.pending if event]
            if due:
                waits.append(Timer(min(due) - now, "ps"))
            await First(*waits)


class Mirror:
    """BIAS_OK drops soon after SLEEP rises and is back a timer after SLEEP falls.

    The timer is shortened to 100 ns; the real one takes microseconds.
    """

    TIMER_NS = 100
    DROP_NS = 1

    def __init__(self, dut):
        self.dut = dut
        self.enabled = False

    async def run(self):
        while True:
            await self.dut.sleep.value_change
            if not self.enabled:
                continue
            if level(self.dut.sleep) == 1:
                cocotb.start_soon(self._drop())
            elif level(self.dut.sleep) == 0:
                cocotb.start_soon(self._rerun())

    async def _drop(self):
        await Timer(self.DROP_NS, "ns")
        self.dut.bias_ok.value = 0

    async def _rerun(self):
        fired = await First(Timer(self.TIMER_NS, "ns"), self.dut.sleep.value_change)
        if isinstance(fired, Timer) and self.enabled and level(self.dut.sleep) == 0:
            self.dut.bias_ok.value = 1
