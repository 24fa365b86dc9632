* startup: supply ramp with no clock, time until every bias node settles within 1 %
* Every leaf as a schematic, then the top, which holds instances only. A configuration that lists a
* leaf replaces that definition with its extraction.
.include ../circuits/kr_bias.spice
.include ../circuits/kr_core.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_ramp.spice
.include ../circuits/kr_comp.spice
.include ../circuits/kr_channel.spice
.include ../circuits/kilnread.spice
.include wireloads.spice

* Wire loads between the leaves
cw_level xdut.level 0 {wire_level}
cw_vbp xdut.xch.vbp 0 {wire_vbp}
cw_vbpc xdut.xch.vbpc 0 {wire_vbpc}
cw_vbn xdut.vbn 0 {wire_vbn}
cw_vbnc xdut.vbnc 0 {wire_vbnc}
cw_pre_sig xdut.xch.pre_sig 0 {wire_pre_sig}
cw_pre_ref xdut.xch.pre_ref 0 {wire_pre_ref}
cw_inp xdut.xch.inp 0 {wire_inp}
cw_inn xdut.xch.inn 0 {wire_inn}
cw_aout xdut.xch.aout 0 {wire_aout}
cw_sel_a0 xdut.xch.sel_a0 0 {wire_sel_a0}
cw_sel_a1 xdut.xch.sel_a1 0 {wire_sel_a1}
cw_sel_a2 xdut.xch.sel_a2 0 {wire_sel_a2}
cw_sel_a3 xdut.xch.sel_a3 0 {wire_sel_a3}
cw_sel_a4 xdut.xch.sel_a4 0 {wire_sel_a4}
cw_sel_a5 xdut.xch.sel_a5 0 {wire_sel_a5}
cw_sel_a6 xdut.xch.sel_a6 0 {wire_sel_a6}
cw_sel_a7 xdut.xch.sel_a7 0 {wire_sel_a7}
cw_ramp xdut.ramp 0 {wire_ramp}
cw_rst_a xdut.rst_a 0 {wire_rst_a}
cw_cmp_a xdut.xch.cmp_a 0 {wire_cmp_a}

* Bias and signal nodes that must settle
.control
set settle_nodes = ( xdut.xch.vbp xdut.xch.vbpc xdut.vbn xdut.vbnc xdut.level xdut.xch.pre_sig xdut.xch.pre_ref xdut.xch.inp xdut.xch.inn xdut.xch.aout )
.endc

.include startup_fixture.spice
.end
