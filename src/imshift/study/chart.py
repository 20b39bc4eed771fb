"""The study's plot of delay and energy against input supply."""
import math
from pathlib import Path


def plot(points, path):
    """Delay and energy against input supply, one line a topology; a missing point leaves a gap."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (delay_axis, energy_axis) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for topology, by_vdd in points.items():
        supplies = sorted(by_vdd)
        for axis, name in ((delay_axis, "delay_ps"), (energy_axis, "energy_fj")):
            values = [by_vdd[vdd].get(name) for vdd in supplies]
            axis.plot(supplies, [math.nan if value is None else value for value in values], marker="o",
                      label=topology)
    delay_axis.set_ylabel("delay, mean of rise and fall (ps)")
    energy_axis.set_ylabel("energy per transition (fJ)")
    for axis in (delay_axis, energy_axis):
        axis.set_xlabel("input supply VDD (V)")
        axis.grid(True, linewidth=0.3)
    delay_axis.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)
