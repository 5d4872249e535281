"""Figures of one transient run of the whole oscillator."""

from pathlib import Path

import numpy as np

from oralo import netlist, rawfile, waveform

LOW_VOLTAGE_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
# the drains swing about 0.7 V differential, so a run below 0.1 V is not oscillating
LEAST_OSCILLATION = 0.1


def run_netlist(run_dir):
    """The deck signoff ran, with its local includes read in."""
    run_dir = Path(run_dir)
    deck = run_dir / "run.sp"
    if not deck.exists():
        raise FileNotFoundError(f"{deck} is missing")
    text = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (run_dir / words[1]).exists():
            text.append((run_dir / words[1]).read_text())
        else:
            text.append(line)
    return netlist.Netlist("\n".join(text))


class Run:
    def __init__(self, path, dut="xdut"):
        self.vectors = rawfile.read(path)
        self.time = rawfile.vector(self.vectors, "time")
        self.dut = dut
        if len(self.time) < 100:
            raise waveform.MeasureError(f"{path}: too few points")

    def node(self, name):
        if name in ("0", "gnd"):
            return np.zeros_like(self.time)
        return rawfile.vector(self.vectors, name)

    def inner(self, name):
        return self.node(f"{self.dut}.{name}")

    def drain_differential(self):
        return self.inner("dp") - self.inner("dn")

    def oscillating(self):
        """Raise unless the drains swing; every figure of a run needs this."""
        peak = float(np.max(np.abs(self.drain_differential())))
        if peak < LEAST_OSCILLATION:
            raise waveform.MeasureError(f"no oscillation: the drains reach only {peak:.2g} V differential")

    def frequency(self):
        self.oscillating()
        f, _ = waveform.frequency(self.time, self.drain_differential(), self.time[0], self.time[-1], level=0.0)
        return f

    def drift(self):
        """Frequency drift over the run's window, in Hz/s."""
        self.oscillating()
        return waveform.frequency_drift(self.time, self.drain_differential(), self.time[0], self.time[-1])

    def drain_symmetry(self, side="dp"):
        """Rise-to-fall slew ratio and the top and bottom flat shares of one drain."""
        self.oscillating()
        drain = self.inner(side)
        return (waveform.slew_ratio(self.time, drain),) + waveform.flat_shares(self.time, drain)

    def headroom(self):
        """vtop less the drains' common mode, and vtop less the highest drain voltage (both means of vtop)."""
        self.oscillating()
        vtop = float(np.mean(self.inner("vtop")))
        common = float(np.mean(0.5 * (self.inner("dp") + self.inner("dn"))))
        top = float(max(np.max(self.inner("dp")), np.max(self.inner("dn"))))
        return vtop - common, vtop - top

    def output_swing(self):
        return min(waveform.peak_to_peak(self.time, self.node(out), self.time[0], self.time[-1])
                   for out in ("outp", "outn"))

    def supply_power(self, source="vsupply", supply="vsrc"):
        current = -rawfile.vector(self.vectors, f"i({source})")
        return float(np.trapezoid(current * self.node(supply), self.time) / (self.time[-1] - self.time[0]))

    def head_vds_min(self, supply="vddc", drains=("vtop", "xbias.seg2", "xbias.seg3")):
        """Least Vds of the head's segments, each read at its own drain."""
        top = np.max([self.inner(drain) for drain in drains], axis=0)
        return float(np.min(self.node(supply) - top))

    def stress(self, net):
        """Largest |Vgs| or |Vgd| over every sg13_lv device, the device and the time it was reached."""
        worst, where, when = 0.0, None, None
        for path, _, nodes, _ in net.devices(LOW_VOLTAGE_MOS):
            drain, gate, source = (self.node(n) for n in nodes[:3])
            peak = np.maximum(np.abs(gate - source), np.abs(gate - drain))
            index = int(np.argmax(peak))
            if peak[index] > worst:
                worst, where, when = float(peak[index]), path, float(self.time[index])
        if where is None:
            raise waveform.MeasureError("no sg13_lv device found in the netlist")
        return worst, where, when
