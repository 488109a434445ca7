.include ../ip/cc_bias.spice
.include ../ip/cc_input.spice
.include ../ip/cc_pushpull.spice
.include ../ip/cc_inv.spice
.include ../ip/ls_hv.spice
.include ../ip/drv_hv.spice
.include ../ip/cc_core.spice
.include ../ip/spordel.spice

* The supplies, pin drivers, source network and switch load are shared with the model decks.
.include fixture.spice
