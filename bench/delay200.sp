Spordel delay, 200 uA range
.param range200=1 istep=10u
.include chain.spice
.include delay.spice
.end
