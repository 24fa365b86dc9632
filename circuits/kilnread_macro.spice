* kilnread macro: the leaves, then the top that instantiates them
.include kr_bias.spice
.include kr_core.spice
.include kr_trimdac.spice
.include kr_gainnet.spice
.include kr_ramp.spice
.include kr_comp.spice
.include kr_channel.spice
.include kilnread.spice
