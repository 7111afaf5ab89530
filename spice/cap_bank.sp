* cap_bank: binary bank of switched cap_cmim on a ring node pair (tusring).
* Per bit k: 2^k unit caps from np to xkp and from nn to xkn, one sg13_hv_nmos switch from
* xkp to xkn (the differential signal sees half its on-resistance per side: half the width
* of two switches to vss for the same loss), and two small switches holding xkp and xkn at
* vss while the bit is on. Gates bk at 1.8 V from lvl_up; band code = added capacitance,
* b0 the LSB; bh adds half an LSB, so the band code in half steps is 2 * b<3:0> + bh. Off, the switch nodes idle near vss (held by the switches' leakage).
* The estimate of the ring node's wire sits here too (one bank per node pair). vdd is not
* used inside; it stays as a port. Measured (ac, typ, differential, 3 GHz):
* 9.46 fF a side per LSB, 82 fF a side with every bit off (wire included).
.subckt cap_bank vdd vss np nn b0 b1 b2 b3 bh
XChp np xhp cap_cmim w=2.2u l=2.2u ; half unit (4.84 um2, 7.3 fF): a band step of half an LSB
XChn nn xhn cap_cmim w=2.2u l=2.2u ; as XChp
XC0p np x0p cap_cmim w=3.11u l=3.11u ; unit cap 14.5 fF: LSB ~9.4 fF after the off switch's junctions
XC0n nn x0n cap_cmim w=3.11u l=3.11u ; as XC0p
XC1p np x1p cap_cmim w=6.22u l=3.11u ; 2 units
XC1n nn x1n cap_cmim w=6.22u l=3.11u ; as XC1p
XC2p np x2p cap_cmim w=6.22u l=6.22u ; 4 units
XC2n nn x2n cap_cmim w=6.22u l=6.22u ; as XC2p
XC3p np x3p cap_cmim w=12.44u l=6.22u ; 8 units
XC3n nn x3n cap_cmim w=12.44u l=6.22u ; as XC3p
XSh xhp bh xhn vss sg13_hv_nmos w=8u l=0.45u ng=2 ; half unit
XS0 x0p b0 x0n vss sg13_hv_nmos w=16u l=0.45u ng=4 ; unit: ~150 ohm on, 75 per side for the differential signal; whole bank's lead 1.1 deg at 3 GHz (ac, typ)
XS1 x1p b1 x1n vss sg13_hv_nmos w=32u l=0.45u ng=8 ; 2 units
XS2 x2p b2 x2n vss sg13_hv_nmos w=64u l=0.45u ng=16 ; 4 units
XS3 x3p b3 x3n vss sg13_hv_nmos w=128u l=0.45u ng=32 ; 8 units
XGhp xhp bh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds xhp at vss when on; min size, little junction
XGhn xhn bh vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XGhp
XG0p x0p b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds x0p at vss when on; min size, little junction
XG0n x0n b0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XG0p
XG1p x1p b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds x1p at vss when on; min size, little junction
XG1n x1n b1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XG1p
XG2p x2p b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds x2p at vss when on; min size, little junction
XG2n x2n b2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XG2p
XG3p x3p b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; holds x3p at vss when on; min size, little junction
XG3n x3n b3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XG3p
Cwhp xhp vss 0.2f ; about 2 um of Metal1, cap to switch
Cwhn xhn vss 0.2f ; as Cwhp
Cw0p x0p vss 0.3f ; about 3 um of Metal1, cap to switch
Cw0n x0n vss 0.3f ; as Cw0p
Cw1p x1p vss 0.4f ; about 4 um of Metal1, cap to switch
Cw1n x1n vss 0.4f ; as Cw1p
Cw2p x2p vss 0.6f ; about 6 um of Metal1, cap to switch
Cw2n x2n vss 0.6f ; as Cw2p
Cw3p x3p vss 1.0f ; about 10 um of Metal1, cap to switch
Cw3n x3n vss 1.0f ; as Cw3p
Cwnp np vss 6f ; about 60 um of Metal2/Metal3 on the ring node: stage out, next stage in, bank, tap edge
Cwnn nn vss 6f ; as Cwnp
.ends cap_bank
