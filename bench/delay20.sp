Spordel delay, 20 uA range
.param range200=0 istep=1u
.include chain.spice
.include delay.spice
.end
