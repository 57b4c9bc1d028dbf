"""Two-phase clock with PH2 borrowing from PH1, after section 3.5 of the reference."""

from dataclasses import dataclass

# the comparators decide in the first fifth of PH2
COMPARATOR_SHARE = 0.2


@dataclass(frozen=True)
class Budget:
    name: str
    clock_hz: float
    borrow: float
    period_ns: float
    tdly2_ns: float
    tdly_ns: float
    ph1_ns: float
    ph2_ns: float
    window_ns: float

    @property
    def comparator_ns(self):
        return COMPARATOR_SHARE * self.ph2_ns

    @property
    def integrate_ns(self):
        """Time left in PH2 once the comparators have decided."""
        return self.ph2_ns - self.comparator_ns


def budget(name, configuration, borrow=None):
    """PH1 = T/2 - Tdly2 - Tdly and PH2 = T/2 - Tdly2 + Tdly, Tdly = borrow (T/2 - Tdly2)."""
    borrow = configuration["borrow"] if borrow is None else borrow
    period = 1e9 / configuration["clock_hz"]
    tdly2 = configuration["tdly2_ns"]
    tdly = borrow * (period / 2 - tdly2)
    return Budget(name=name, clock_hz=configuration["clock_hz"], borrow=borrow, period_ns=period,
                  tdly2_ns=tdly2, tdly_ns=tdly, ph1_ns=period / 2 - tdly2 - tdly,
                  ph2_ns=period / 2 - tdly2 + tdly, window_ns=configuration["settle_window_ns"])


def table(budgets):
    """Markdown clock table in the form of the design description."""
    lines = ["| Configuration | Clock | T | Tdly2 | Tdly | PH1 | PH2 | Settling window |",
             "|---|---|---|---|---|---|---|---|"]
    for b in budgets:
        lines.append(f"| {b.name} | {b.clock_hz / 1e6:g} MHz | {b.period_ns:g} ns | {b.tdly2_ns:g} ns | "
                     f"{b.tdly_ns:.2f} ns | {b.ph1_ns:.2f} ns | {b.ph2_ns:.2f} ns | {b.window_ns:g} ns |")
    return "\n".join(lines)
