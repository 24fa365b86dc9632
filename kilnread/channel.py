"""The transistor channel as the trim procedure sees it: ramp, comparator and settled dark level."""

import sys
from pathlib import Path

from . import conversion, spice
from .static import SEL_43DB, StaticSession, warm_start

# The level shift of a dark conversion is taken up to two clocks before its crossing, ahead of the
# comparator's edge.
SHIFT_MARGIN = 200e-9


def report(line):
    """A line of progress on stderr, kept in the bench's log and shown by make frame."""
    print(line, file=sys.stderr, flush=True)


class TransistorChannel:
    """The measurements run in the bench's folder: the ramp's codes in one ngspice process, the static
    points in another, and each comparator deck and conversion in one of its own."""

    def __init__(self, folder=None, header=None, netlist=None, sel=SEL_43DB):
        if folder is None:
            header, netlist, folder = spice.environment()
        self.folder, self.header, self.netlist, self.sel = Path(folder), header, netlist, sel
        self.cpu = 0.0
        self.runs = 0
        self.full_scales = {}
        self.comparator = None
        self.darks = {}
        self.points = {}
        self.session = None
        # (otrim, rtrim, vdet) of the point that the session's process started from; None for START_GUESS
        self.session_start = None
        self.ramp = None

    def ramp_full_scale(self, rtrim):
        if rtrim not in self.full_scales:
            from .ramp import RampSession
            if self.ramp is None:
                self.ramp = RampSession(self.folder / "ramp", self.header, self.netlist)
            full_scale, _ = self.ramp.full_scale(rtrim)
            self.cpu += self.ramp.take_cpu()
            self.runs += 1
            self.full_scales[rtrim] = full_scale
            report(f"ramp at rtrim {rtrim}: {full_scale:.4f} V over 256 counts")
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
            offset, delay, _ = self.comparator
            report(f"comparator on the ramp: effective offset {offset * 1e3:.2f} mV, delay {delay * 1e9:.1f} ns")
        return self.comparator

    def dark(self, rtrim, otrim):
        """A dark conversion with its crossing's place and level shift, run once for each pair of codes.

        The simulation is deterministic, so a second conversion at the same codes would repeat the first.
        """
        if (rtrim, otrim) not in self.darks:
            self.darks[rtrim, otrim] = self.convert(otrim, rtrim, 0.0, f"dark_o{otrim}_r{rtrim}",
                                                    level_shift_window=SHIFT_MARGIN, crossing=True)
        return self.darks[rtrim, otrim]

    def dark_position(self, rtrim, otrim):
        """Place of a dark conversion's crossing in counts."""
        return self.dark(rtrim, otrim).position

    def point(self, otrim, rtrim, vdet=0.0):
        """Operating point with the ramp held in reset, checked and solved again when false, found once for
        each pair of codes and detector input: {node: volts}.

        The points of a channel are solved in an ngspice process (static.StaticSession) that alters the
        sources of the codes and the detector input on the loaded deck. Its operating points start from
        the nodesets that the process was loaded with, so a process loaded without a point to start from
        (START_GUESS) serves one point, and the next one loads the deck again with that point as its start;
        so does a point at another rtrim or detector input, once a point of its own rtrim and input is known.
        Nodes within RAIL_MARGIN of either rail are left out of that start: they are the trim bits'
        complements and the switch nodes, which other codes throw to the other rail, and Newton's method
        did not converge from a start that held them on the old one (tt, otrim 64 to 65), while the
        remaining nodes are within a few millivolts of the answer. From a start at otrim 65 without them,
        points from otrim 0 to 127 converged directly."""
        if (otrim, rtrim, vdet) not in self.points:
            name = f"settled_o{otrim}_r{rtrim}" + (f"_{vdet * 1e3:.3f}mv" if vdet else "")
            near = min(((v != vdet, r != rtrim, abs(o - otrim), o, r, v) for o, r, v in self.points), default=None)
            start = near and near[3:]
            # A new process where none runs, where the one that runs starts cold, and where it starts at
            # another rtrim or detector input than a point found since: at ff_cold every point of a process
            # that started at rtrim 8 needed gmin stepping at rtrim 5.
            if (self.session is None or self.session_start is None and start
                    or start and self.session_start[1:] != (rtrim, vdet) and start[1:] == (rtrim, vdet)):
                self.close()
                # Named after its first point, whose name no other point of the folder has
                self.session = StaticSession(self.folder, self.header, self.netlist, gain=self.sel, otrim=otrim,
                                             rtrim=rtrim, vdet=vdet, guess=start and warm_start(self.points[start]),
                                             name=f"session_{name}")
                self.session_start = start
            point, cpu = self.session.point(gain=self.sel, otrim=otrim, rtrim=rtrim, vdet=vdet, name=name)
            self.cpu += cpu
            self.runs += 1
            self.points[otrim, rtrim, vdet] = point
            aout, level = point[spice.node("aout")], point[spice.node("level")]
            report(f"settled {f'point at {vdet * 1e3:.2f} mV' if vdet else 'dark point'} at otrim {otrim}, "
                   f"rtrim {rtrim}: aout {aout:.4f} V, {(aout - level) * 1e3:.2f} mV above the level")
        return self.points[otrim, rtrim, vdet]

    def close(self):
        """Ends the processes of the static points and the ramp, counting the CPU that no point took in."""
        if self.session is not None:
            self.cpu += self.session.close()
            self.session = None
        if self.ramp is not None:
            self.cpu += self.ramp.close()
            self.ramp = None

    def settled(self, otrim, rtrim, vdet=0.0):
        """aout and the level of that operating point, V."""
        point = self.point(otrim, rtrim, vdet)
        return point[spice.node("aout")], point[spice.node("level")]

    def level(self):
        return self.settled(64, 8)[1]

    def dark_level(self, rtrim, otrim):
        aout, level = self.settled(otrim, rtrim)
        return aout - level

    def convert(self, otrim, rtrim, vdet, name, level_shift_window=None, crossing=False):
        """One conversion with kr_ctrl co-simulated, stopped a few clocks after the latch."""
        result = conversion.simulate(self.folder / name, header=self.header, netlist=self.netlist, vdet=vdet,
                          gain=self.sel, otrim=otrim, rtrim=rtrim, lits=(vdet > 0,),
                          stop_after_latch=True, level_shift_window=level_shift_window, crossing=crossing,
                          point=self.point(otrim, rtrim, vdet))
        self.cpu += result.cpu_seconds
        self.runs += 1
        place = "" if result.position is None else f", comparator at count {result.position:.2f}"
        place += ", run again after a time reversal in the Icarus shim" if result.reversals else ""
        report(f"conversion {name} at {vdet * 1e3:.2f} mV, rtrim {rtrim}, otrim {otrim}: code {result.code}{place}")
        return result
