Spordel duty error, 200 uA range
.param range200=1 duty=50
.include chain.spice
.include duty.spice
.end
