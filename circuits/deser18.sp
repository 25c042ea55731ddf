.subckt deser18 d ck1g q7 q6 q5 q4 q3 q2 q1 q0 clk_word vdd gnd

* CLOCK BUFFERS
* Both clocks are buffered here, so that each shared net sees one small gate
* a slice. The shift clock runs about 60 ps behind a plain two-stage buffer,
* which kept the word's timing when the CMOS 1:2 took over from the CML 1:4.
xm_s1n ckbuf ck1g gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 1.5 fF on the shared net
xm_s1p ckbuf ck1g vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_d1n ckd1 ckbuf gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two delay stages, 64 ps at tt
xm_d1p ckd1 ckbuf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_d2n ckd2 ckd1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_d2p ckd2 ckd1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_s2n cks ckd2 gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ eight flop clocks
xm_s2p cks ckd2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_w1n cwb clk_word gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_w1p cwb clk_word vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_w2n ckw cwb gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ eight flop clocks
xm_w2p ckw cwb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* SHIFT REGISTER
* Shifts on the rising edge of ck1g. s7 holds the earliest bit of the word.
xf_s0 d cks s0 s0b vdd gnd cmos_dff
xf_s1 s0 cks s1 s1b vdd gnd cmos_dff
xf_s2 s1 cks s2 s2b vdd gnd cmos_dff
xf_s3 s2 cks s3 s3b vdd gnd cmos_dff
xf_s4 s3 cks s4 s4b vdd gnd cmos_dff
xf_s5 s4 cks s5 s5b vdd gnd cmos_dff
xf_s6 s5 cks s6 s6b vdd gnd cmos_dff
xf_s7 s6 cks s7 s7b vdd gnd cmos_dff

* WORD REGISTER
* Loads on the rising edge of clk_word, which deser_top retimes to the falling
* edge of ck1g, near the middle of a shift register state.
xf_q0 s7 ckw q0 q0b vdd gnd cmos_dff
xf_q1 s6 ckw q1 q1b vdd gnd cmos_dff
xf_q2 s5 ckw q2 q2b vdd gnd cmos_dff
xf_q3 s4 ckw q3 q3b vdd gnd cmos_dff
xf_q4 s3 ckw q4 q4b vdd gnd cmos_dff
xf_q5 s2 ckw q5 q5b vdd gnd cmos_dff
xf_q6 s1 ckw q6 q6b vdd gnd cmos_dff
xf_q7 s0 ckw q7 q7b vdd gnd cmos_dff
.ends deser18
