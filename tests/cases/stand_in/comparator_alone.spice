* stand-in comparator for the comparator bench: an ideal schmitt trigger on peak - ref that
* rises at +hyst/2 and falls at -hyst/2, with 1 ns to settle, or stuck low when stuck = 1.
* vdd draws 3.6 ua through the divider that holds the tail node at half the supply, which the
* bench's operating point checks
.subckt comparator VDD VSS PEAK REF VBN OSC_OK EN
bok okraw VSS v = {vdd}*(1 - {stuck})*((v(PEAK) - v(REF)) > ((v(OSC_OK) > {vdd}/2) ? {-hyst/2} : {hyst/2}))
rok okraw OSC_OK 1k
cok OSC_OK VSS 1p
rtail_top VDD tail 250k
rtail_bottom tail VSS 250k
rvbn VBN VSS 1g
ren EN VSS 1g
rpeak PEAK VSS 1g
rref REF VSS 1g
.ends
