* Tutrix comparator slice: preamplifier, latch, post-amplifier and the ladder segment below its tap
.subckt tutrix_slice VDD VSS VIN LO HI VBN BYP PDB CLK Q

xpre VDD VSS VIN HI VBN BYP PRE_P PRE_N tutrix_preamp
xlatch VDD VSS CLK PRE_P PRE_N LATCH_P LATCH_N tutrix_latch
xpost VDD VSS PDB LATCH_P LATCH_N Q tutrix_postamp
xseg LO HI VSS tutrix_segment

* wire loads until the slice is drawn
* preamplifier outputs to the latch inputs, about 20 um of metal 1 each
cpre_p PRE_P VSS 3f
cpre_n PRE_N VSS 3f
* latch outputs to the post-amplifier, about 10 um each
clatch_p LATCH_P VSS 2f
clatch_n LATCH_N VSS 2f
* tap from the segment head to the preamplifier gate, about 30 um
ctap HI VSS 4f
* input line from the slice edge to the preamplifier gate, about 30 um
cvin VIN VSS 4f

.ends tutrix_slice
