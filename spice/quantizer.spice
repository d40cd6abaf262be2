* 8-level flash quantizer

.subckt quantizer vdd vss qp qn ibn ibp p1 p1b p2 p2b therm0 therm1 therm2 therm3 therm4 therm5 therm6

* state copies and thresholds
xfront vdd vss qp qn ibn ibp tail
+ cmp0p cmp0n cmp1p cmp1n cmp2p cmp2n cmp3p cmp3n cmp4p cmp4n cmp5p cmp5n cmp6p cmp6n qfront

* comparators, therm3 is the msb
xcomp0 vdd vss cmp0p cmp0n tail p1b therm0 comparator
xcomp1 vdd vss cmp1p cmp1n tail p1b therm1 comparator
xcomp2 vdd vss cmp2p cmp2n tail p1b therm2 comparator
xcomp3 vdd vss cmp3p cmp3n tail p1b therm3 comparator
xcomp4 vdd vss cmp4p cmp4n tail p1b therm4 comparator
xcomp5 vdd vss cmp5p cmp5n tail p1b therm5 comparator
xcomp6 vdd vss cmp6p cmp6n tail p1b therm6 comparator

.ends
