"""Full scale of a column's shared ramp, its rtrim search, and the column size at which the trim runs out."""

import os
from pathlib import Path

import numpy as np

from . import spice, static
from .ramp import (CLOCK, COUNTS, EDGE, RELEASE, RTRIM_BITS, STOP, TARGET_V, RampSession, falling_crossing,
                   read_waveforms)

CHANNELS = 4
# Column wire on the ramp, 0.1 fF/um along one 455 um pixel pitch a channel, lumped on the ramp. It takes
# the place of the single channel's ramp wire estimate (wire_ramp).
WIRE_PER_CHANNEL = 45.5e-15
# Known capacitance added to the one-channel deck, which puts the fitted loads in farads
WIRE_STEP = 136.5e-15
# Start-up transient whose last point starts every operating point. At ss_cold, kr_irefs and five kr_bias
# had settled to 0.02% of 1 uA within 90 us of a 10 us supply ramp (transient, schematic).
SETTLE = 100e-6

DECK = """kr_ramp full scale in a column of {channels}, rtrim {code}
.include "{header}"
.include "{netlist}"
.include "{wire_loads}"

vdd vdda 0 {{vdd}}
iref 0 iref 1u
xirefs vdda 0 iref iramp ich0 ich1 ich2 ich3 kr_irefs

* The ramp's own bias
xbias vdda 0 iramp level vbp vbpc vbn vbnc kr_bias
{bias_wires}

* The channels' biases, so that every copy works into its own load
{channel_biases}

{nodesets}

* ramp_rst through a kit buffer
vrst rst_src 0 pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
xbuf rst_src 0 0 vdda vdda ramp_rst sky130_fd_sc_hd__buf_2

{trim_sources}
xramp vdda 0 level ramp ramp_rst rtrim0 rtrim1 rtrim2 rtrim3 vbn vbnc kr_ramp

* Every channel's comparator on the ramp's bias lines, the other input above the ramp's range as aout
* is before a crossing, and the column wire
vinn inn 0 {{vdd}}
{comparators}
ccolumn ramp 0 {wire:g}
cw_rst_a ramp_rst 0 {{wire_rst_a}}

.option klu
.end
"""


def column_deck(header, netlist, rtrim, channels=CHANNELS, release=RELEASE, start=None):
    """The column's ramp deck at one code, with channels comparators and their wire.

    start ({node: volts}) becomes the nodesets of the operating point.
    """
    bits = [(rtrim >> k) & 1 for k in range(RTRIM_BITS)]
    trim_sources = "\n".join(f"vtrim{k} rtrim{k} 0 {{vdd*{bit}}}" for k, bit in enumerate(bits))
    channel_biases = "\n".join(f"xbch{k} vdda 0 ich{k} lch{k} vbpch{k} vbpcch{k} vbnch{k} vbncch{k} kr_bias"
                               for k in range(CHANNELS))
    nodesets = ""
    if start:
        # Gmin and source stepping failed at ss_cold with kr_irefs' copies, not ideal sources, on the
        # biases, and hints on the bias lines alone did not hold once the ramp and comparators were added.
        nodesets = "* Start of the operating point, the last point of a start-up transient\n"
        nodesets += "\n".join(f".nodeset v({node})={volts:.9g}" for node, volts in sorted(start.items()))
    comparators = "\n".join(f"xcomp{k} vdda 0 ramp inn cmp{k} vbp vbpc vbn vbnc kr_comp" for k in range(channels))
    return DECK.format(channels=channels, code=rtrim, header=header, netlist=netlist,
                       wire_loads=spice.WIRE_LOADS, bias_wires=spice.BIAS_WIRES, channel_biases=channel_biases,
                       nodesets=nodesets, release=release, release_end=release + EDGE,
                       trim_sources=trim_sources, comparators=comparators, wire=channels * WIRE_PER_CHANNEL)


def settled_point(folder, header, netlist):
    """{node: volts} of the four-channel deck at the end of a start-up from 0 V with the ramp in reset, and
    the CPU seconds it took. A start-up that does not settle is caught by the operating points that
    start from it, which must then converge without the transient fallback."""
    deck = column_deck(header, netlist, 1 << (RTRIM_BITS - 1), release=2 * SETTLE).replace("\n.end\n", "\n")
    deck += "\n".join([".control", "set num_threads=1", "set filetype=ascii",
                       f"tran {SETTLE / 200:g} {SETTLE:g} {0.99 * SETTLE:g} {SETTLE / 100:g} uic", "write settle.raw",
                       "echo deck_done", ".endc", ".end", ""])
    _, cpu = spice.run(deck, folder, "settle")
    return static.last_point(Path(folder) / "settle.raw", prefix=""), cpu


class ColumnRamp(RampSession):
    """The column's ramp deck held in one ngspice process; full_scale(rtrim) as for the single channel, and
    linear[rtrim], the rise over the first half of the count doubled, which the capacitance fit reads."""

    def __init__(self, workdir, header, netlist, start, channels=CHANNELS, rtrim=8):
        # the start's nodes of comparators that this deck lacks
        absent = tuple(f"{prefix}{k}" for k in range(channels, CHANNELS) for prefix in ("xcomp", "cmp"))
        start = {node: volts for node, volts in start.items() if not node.startswith(absent)}
        deck = column_deck(header, netlist, rtrim, channels, start=start)
        super().__init__(workdir, header, netlist, rtrim, deck=deck)
        self.channels = channels
        self.linear = {}

    def full_scale(self, rtrim):
        fresh = rtrim not in self.results
        result = super().full_scale(rtrim)
        if fresh:
            self.linear[rtrim] = linear_full_scale(self.workdir / f"ramp_rtrim{rtrim}.txt")
        return result

    def set_wire(self, farads):
        """Column wire in farads; every code is simulated again afterwards."""
        self.alter([f"alter ccolumn = {farads:g}"])
        self.linear.clear()


def linear_full_scale(path):
    """Twice the rise over counts 0 to 128 of one wrdata file of the deck.

    Near the top of the supply the ramp's source slows, so the whole count's rise at rtrim 15 (1.38 V at
    tt) is no longer inversely proportional to the load; the first half stays below 1 V at every code.
    """
    time, (ramp, reset, _) = read_waveforms(path, 3, STOP)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    release = falling_crossing(time, reset, (vdd if vdd > 0 else float(reset[0])) / 2)
    half = COUNTS // 2
    rise = np.interp(release + half * CLOCK, time, ramp) - np.interp(release, time, ramp)
    return float(rise * COUNTS / half)


def column_size_range(column, single, single_stepped, compression):
    """The column sizes that still trim to the target, from the ramp capacitance fitted as C0 + N c.

    column and single map rtrim 0 and 15 to the linear full scales of the four-channel deck and of the
    one-channel deck; single_stepped is the one-channel figure at rtrim 15 with WIRE_STEP added, and
    compression the trimmed full scale over its linear figure. Returns (C0, c, n_min, n_max) in farads
    and channels. Below n_min the ramp is too fast even at rtrim 0, above n_max too slow even at
    rtrim 15; an n_min under 1 means that no column is too fast.
    """
    top = (1 << RTRIM_BITS) - 1

    # One channel's total capacitance from the known step at the same current
    single_total = WIRE_STEP / (single[top] / single_stepped - 1)
    ratios = [single[code] / column[code] for code in (0, top)]
    column_total = single_total * sum(ratios) / len(ratios)
    per_channel = (column_total - single_total) / (CHANNELS - 1)
    base = single_total - per_channel

    def size(linear_at_four):
        # channels at which this code's full scale meets the target
        return (linear_at_four * compression / TARGET_V * column_total - base) / per_channel

    return base, per_channel, size(column[0]), size(column[top])


def size_estimate(folder, header, netlist, start, column, code):
    """(C0, c, n_min, n_max) of column_size_range, from the column's ramp (a ColumnRamp at its trimmed
    code, whose codes 0 and 15 are simulated here) and a one-channel deck with a known step of wire, and
    the CPU seconds of that deck."""
    top = (1 << RTRIM_BITS) - 1
    for end in (0, top):
        column.full_scale(end)
    compression = column.results[code][0] / column.linear[code]
    single = ColumnRamp(Path(folder) / "single", header, netlist, start, channels=1)
    for end in (0, top):
        single.full_scale(end)
    single_linear = dict(single.linear)
    single.set_wire(WIRE_PER_CHANNEL + WIRE_STEP)
    single.full_scale(top)
    found = column_size_range(column.linear, single_linear, single.linear[top], compression)
    return found, single.take_cpu() + single.close()
