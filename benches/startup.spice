* startup: supply ramp with no clock, time until every bias node settles within 1 %
* Every leaf as a schematic, then the top, which holds instances only. A configuration that lists a
* leaf replaces that definition with its extraction.
.include ../circuits/kr_bias.spice
.include ../circuits/kr_core.spice
.include ../circuits/kr_trimdac.spice
.include ../circuits/kr_gainnet.spice
.include ../circuits/kr_ramp.spice
.include ../circuits/kr_comp.spice
.include ../circuits/kilnread.spice
.include wireloads.spice

* Wire loads between the leaves
cw_level xdut.level 0 {wire_level}
cw_vbp xdut.vbp 0 {wire_vbp}
cw_vbpc xdut.vbpc 0 {wire_vbpc}
cw_vbn xdut.vbn 0 {wire_vbn}
cw_vbnc xdut.vbnc 0 {wire_vbnc}
cw_pre_sig xdut.pre_sig 0 {wire_pre_sig}
cw_pre_ref xdut.pre_ref 0 {wire_pre_ref}
cw_inp xdut.inp 0 {wire_inp}
cw_inn xdut.inn 0 {wire_inn}
cw_aout xdut.aout 0 {wire_aout}
cw_sel_a0 xdut.sel_a0 0 {wire_sel_a0}
cw_sel_a1 xdut.sel_a1 0 {wire_sel_a1}
cw_sel_a2 xdut.sel_a2 0 {wire_sel_a2}
cw_sel_a3 xdut.sel_a3 0 {wire_sel_a3}
cw_sel_a4 xdut.sel_a4 0 {wire_sel_a4}
cw_sel_a5 xdut.sel_a5 0 {wire_sel_a5}
cw_sel_a6 xdut.sel_a6 0 {wire_sel_a6}
cw_sel_a7 xdut.sel_a7 0 {wire_sel_a7}
cw_ramp xdut.ramp 0 {wire_ramp}
cw_rst_a xdut.rst_a 0 {wire_rst_a}
cw_cmp_a xdut.cmp_a 0 {wire_cmp_a}

.include startup_fixture.spice
.end
