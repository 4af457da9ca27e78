* halrail buffer

.subckt halrail vdd vss inp inn out ibias

xbias vdd vss ibias pb pc nb nc halrail_bias
xpair vdd vss inp inn pb nb dna dnb dpa dpb tp tn halrail_inpair
xfold vdd vss dna dnb dpa dpb pb pc nc o1 halrail_fold
xout vdd vss o1 out pb halrail_out

* input well junctions at mid-supply bias, from the kit's junction data
* They are capacitors because ngspice 45 gives the kit's level-3 well diodes
* wrong DC currents when they share a node with a MOS bulk.
cwpa inp vss 60f $ P device n-well to substrate, 224 um2, 62 um
cwpb inn vss 60f
cwna inp vdd 35f $ N device p-well to deep n-well, 92 um2, 39 um
cwnb inn vdd 35f

.ends halrail
