* stand-in squarer for the squarer bench: CLK is high while XI is above vdd/2 + offset, through
* a 5 mV tanh, so a 0.3 V sine gives a duty of 1/2 - asin(offset/0.3)/pi. CLK is held low from
* gap_from to gap_to, in sits in_offset above bias, and the supply draws 18.9 uA
.subckt squarer VDD VSS XI CLK EN OK
rtop VDD bias 1meg
rbottom bias VSS 1meg
vin in bias {in_offset}
rin in VSS 1g
bclk CLK VSS v = {vdd}/2*(1 + tanh((v(XI) - {vdd}/2 - {offset})/5m))*(1 - (time > {gap_from})*(time < {gap_to}))
rload VDD VSS 100k
.ends
