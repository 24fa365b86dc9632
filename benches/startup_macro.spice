* startup_macro: start-up on the whole extracted macro, whose extraction carries its own wiring

* Bias and signal nodes that must settle, as the flat extraction names them (xch/aout becomes xch_aout)
.control
set settle_nodes = ( xdut.xch_vbp xdut.xch_vbpc xdut.vbn xdut.vbnc xdut.level xdut.xch_pre_sig xdut.xch_pre_ref xdut.xch_inp xdut.xch_inn xdut.xch_aout )
.endc

.include startup_fixture.spice
.end
