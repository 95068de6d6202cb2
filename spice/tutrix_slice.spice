* Tutrix comparator slice: preamplifier, latch, post-amplifier and the ladder segment below its tap
.subckt tutrix_slice VDD VSS VIN LO HI VBN BYP PDB CLK Q

xpre VDD VSS VIN HI VBN BYP PRE_P PRE_N tutrix_preamp
xlatch VDD VSS CLK PRE_P PRE_N LATCH_P LATCH_N tutrix_latch
xpost VDD VSS PDB LATCH_P LATCH_N Q tutrix_postamp
xseg LO HI VSS tutrix_segment

.ends tutrix_slice
