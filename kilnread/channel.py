"""The transistor channel as the trim procedure sees it: ramp, comparator and settled dark level."""

from pathlib import Path

from . import spice
from .spice import ROOT

SEL_43DB = 7


def top_includes(header, netlist):
    """Models and the bench's cells from signoff, then the levels above the leaves."""
    return [f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT}/circuits/kilnread.spice"',
            f'.include "{ROOT}/benches/detector.spice"']


def static_channel(otrim, rtrim, sel=SEL_43DB, vdet=0.0, ramp_rst=True):
    """The analog top with its logic lines held by DC sources, as while idle."""
    lines = ["xdut vdda vddd 0 det_a det_b iref ramp_rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 cmp",
             "+ otrim0 otrim1 otrim2 otrim3 otrim4 otrim5 otrim6 rtrim0 rtrim1 rtrim2 rtrim3 kilnread",
             f"xdet det_a det_b 0 kr_detector vdet={vdet}",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "iref vdda iref 1u",
             "ccmp cmp 0 5f",
             ".option rshunt=1e12"]
    lines += spice.bits("otrim", otrim, 7) + spice.bits("rtrim", rtrim, 4)
    lines += spice.bits("sel", 1 << sel, 8)
    lines += [f"vrst ramp_rst_s 0 {'{vdd}' if ramp_rst else 0}", "rrst ramp_rst_s ramp_rst 1k"]
    return lines


class TransistorChannel:
    """Each measurement is its own ngspice run in the bench's folder."""

    def __init__(self, folder=None, header=None, netlist=None, sel=SEL_43DB):
        if folder is None:
            header, netlist, folder = spice.environment()
        self.folder, self.header, self.netlist, self.sel = Path(folder), header, netlist, sel
        self.cpu = 0.0
        self.runs = 0
        self.full_scales = {}
        self.comparator = None

    def _run(self, deck, name, wanted):
        found, cpu = spice.run(deck, self.folder, name, wanted)
        self.cpu += cpu
        self.runs += 1
        return found

    def ramp_full_scale(self, rtrim):
        if rtrim not in self.full_scales:
            from .ramp import ramp_full_scale
            full_scale, _ = ramp_full_scale(rtrim, self.folder / f"ramp{rtrim}", self.header, self.netlist)
            self.full_scales[rtrim] = full_scale
        return self.full_scales[rtrim]

    def comparator_offset(self, rtrim):
        """The comparator's own effective offset on a ramp, V; the same at every rtrim."""
        return self.comparator_figures()[0]

    def comparator_figures(self):
        """The comparator alone on a 39 mV/us ramp at the level: effective offset, delay, static offset."""
        if self.comparator is None:
            from .comparator import comparator_figures
            self.comparator = comparator_figures(self.folder / "comparator", self.header, self.netlist,
                                                 self.level())
        return self.comparator

    def dark_position(self, rtrim, otrim):
        """Place of a dark conversion's crossing in counts, each call a conversion of its own."""
        name = f"position{self.runs}_o{otrim}_r{rtrim}"
        return self.convert(otrim, rtrim, 0.0, name, crossing=True).position

    def settled(self, otrim, rtrim, vdet=0.0):
        """Operating point with the ramp held in reset: aout and the level, V."""
        deck = "\n".join([f"* settled output otrim {otrim} rtrim {rtrim}", *top_includes(self.header, self.netlist),
                          *static_channel(otrim, rtrim, self.sel, vdet),
                          ".control", "op",
                          "let aout_v = v(xdut.aout)", "let level_v = v(xdut.level)",
                          "print aout_v level_v", ".endc", ".end", ""])
        found = self._run(deck, f"settled_o{otrim}_r{rtrim}", ["aout_v", "level_v"])
        aout, level = found["aout_v"], found["level_v"]
        if not (0.0 < level < 1.0 and -0.1 < aout < 2.2):
            raise spice.SimulationError(f"false operating point: aout {aout:.4g} V, level {level:.4g} V")
        return aout, level

    def level(self):
        return self.settled(64, 8)[1]

    def dark_level(self, rtrim, otrim):
        aout, level = self.settled(otrim, rtrim)
        return aout - level

    def convert(self, otrim, rtrim, vdet, name, level_shift_window=None, crossing=False):
        """One conversion with kr_ctrl co-simulated, stopped a few clocks after the latch."""
        from .conversion import simulate
        result = simulate(self.folder / name, header=self.header, netlist=self.netlist, vdet=vdet,
                          gain=self.sel, otrim=otrim, rtrim=rtrim, lits=(vdet > 0,),
                          stop_after_latch=True, level_shift_window=level_shift_window, crossing=crossing)
        self.cpu += result.cpu_seconds
        self.runs += 1
        return result
