* kr_core: preamplifier and main amplifier, the drawn core
.include kr_preamp.spice
.include kr_ota.spice

.subckt kr_core vdda vss det_a det_b pre_sig pre_ref inp inn aout vbp vbpc
xpre vdda vss det_a det_b pre_sig pre_ref vbp vbpc kr_preamp
xota vdda vss inp inn aout vbp vbpc kr_ota
.ends kr_core
