* barim modulator top

.subckt barim inp inn refp refn vcm ibias clk dout vdd vss

* clocking, bias and power-on preset
xphases clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss phases
xbias ibias vbp vbn vdd vss bias
xpor p1 p1b p2b preset vdd vss por

* loop filter
xint1 inp inn x1p x1n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab preset vbp vbn vdd vss int1
xint2 x1p x1n x2p x2n refp refn vcm d db p1 p1b p1a p1ab p2 p2b p2a p2ab vbp vbn vdd vss int2

* quantizer
xcomp x2p x2n p1a d db vdd vss comparator

* output buffer
xbuf_n1 dbuf d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on d
xbuf_p1 dbuf d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
xbuf_n2 dout dbuf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 20 fF pin load in under 1 ns
xbuf_p2 dout dbuf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for equal edges

* wire loads
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 10f
cw_x2n x2n vss 10f
cw_d d vss 20f
cw_db db vss 20f
cw_dout dout vss 5f
.ends barim
