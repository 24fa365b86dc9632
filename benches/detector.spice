* kr_detector: plasmon detector bench model, one self-mixing source behind each drain

* vdet is the self-mixing DC (0 V dark, positive lit) and acmag its small-signal part, common to
* both drains. noisy=0 silences the channel resistance for the input-referred noise figure.
.subckt kr_detector det_a det_b vss params: vdet=0 acmag=0 noisy=1
vsrc_a src_a vss dc {vdet} ac {acmag}
rch_a src_a det_a 1meg noisy={noisy}
cdr_a det_a vss 0.2p

vsrc_b src_b vss dc {vdet} ac {acmag}
rch_b src_b det_b 1meg noisy={noisy}
cdr_b det_b vss 0.2p
.ends kr_detector
