Spordel duty error, 20 uA range
.param range200=0 duty=50
.include chain.spice
.include duty.spice
.end
