* ------------------------------------------------------------------------------------------
* cap_bank.sp  switched capacitor bank of one ring node pair
* ------------------------------------------------------------------------------------------
* Per bit: unit caps from np to xkp and from nn to xkn, one sg13_hv_nmos switch from xkp to
* xkn (the differential signal sees half its on-resistance per side, so half the width of two
* switches to vss for the same loss), and two small switches holding xkp and xkn at vss while
* the bit is on. Off, the switch nodes idle near vss on the switches' leakage. Gates at 1.8 V
* from lvl_up. The band code in half steps is 2 * b<3:0> + bh, and a higher code is slower.
* The hold switches and the wire add a parasitic that does not scale with the bit, so the
* smaller bits are drawn a few percent over their binary share of b3 to keep every code step
* at half an LSB. vdd is unused and stays as a port. The wire estimate of the ring node sits
* here (one bank per node pair).
* AC at 3 GHz, typ, differential drive: 9.97 fF a side per LSB (bh 5.11, b1 19.62, b2 38.98,
* b3 77.63 fF), 86.0 fF a side with every bit off, wire included.
.subckt cap_bank vdd vss np nn b0 b1 b2 b3 bh
XChp np xhp cap_cmim w=2.32u l=2.32u ; 5.38 um2: half an LSB after the fixed parasitics (4.84 um2 gave 0.47)
XChn nn xhn cap_cmim w=2.32u l=2.32u ; as XChp
XC0p np x0p cap_cmim w=3.19u l=3.19u ; unit cap 15.3 fF: LSB ~9.9 fF after the off switch's junctions; 5 % over 1/8 of b3's area, as the hold switches and wire weigh more on a small bit
XC0n nn x0n cap_cmim w=3.19u l=3.19u ; as XC0p
XC1p np x1p cap_cmim w=6.33u l=3.11u ; 2 LSBs: 1.8 % over 1/4 of b3's area
XC1n nn x1n cap_cmim w=6.33u l=3.11u ; as XC1p
XC2p np x2p cap_cmim w=6.26u l=6.22u ; 4 LSBs: 0.6 % over 1/2 of b3's area
XC2n nn x2n cap_cmim w=6.26u l=6.22u ; as XC2p
XC3p np x3p cap_cmim w=12.44u l=6.22u ; 8 LSBs, the reference of the others
XC3n nn x3n cap_cmim w=12.44u l=6.22u ; as XC3p
XSh xhp bh xhn vss sg13_hv_nmos w=8.9u l=0.45u ng=2 ; scaled with its cap
XS0 x0p b0 x0n vss sg13_hv_nmos w=16.8u l=0.45u ng=4 ; unit: ~150 ohm on, 75 per side for the differential signal; whole bank's lead 1.1 deg at 3 GHz (ac, typ)
XS1 x1p b1 x1n vss sg13_hv_nmos w=32.6u l=0.45u ng=8 ; 2 LSBs, scaled with its cap
XS2 x2p b2 x2n vss sg13_hv_nmos w=64.4u l=0.45u ng=16 ; 4 LSBs, scaled with its cap
XS3 x3p b3 x3n vss sg13_hv_nmos w=128u l=0.45u ng=32 ; 8 LSBs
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
