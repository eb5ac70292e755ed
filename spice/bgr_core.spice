* ==============================================================================
* bgr_core.spice          self-biased bandgap core with trim
* ==============================================================================

* The shunt loop is opened between the follower (amp) and the gate of MX
* (gate) only in the core_loop bench. bgr_core at the end joins the two.
* st, the start-up's output, is a port so that the open-loop bench can hold
* it at either state; bgr_core leaves it as an internal net.
.subckt bgr_core_open vdd vss vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias amp gate st

* ------------------------------------------------------------------------------
* Input pair, N = 8
* ------------------------------------------------------------------------------
* Every unit is ten separate instances because the kit draws one 10 % area
* mismatch per instance, whatever Nx is.
* Every npn13G2 here has selft=0, because the model's self-heating node
* stalled the first operating point at 0.5 uA per instance.
* Q2, one unit
XQ2_1    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_2    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_3    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_4    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_5    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_6    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_7    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_8    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_9    c2  vx   tail vss npn13G2 Nx=1 selft=0
XQ2_10   c2  vx   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 1
XQ1_1_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_1_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 2
XQ1_2_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_2_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 3
XQ1_3_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_3_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 4
XQ1_4_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_4_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 5
XQ1_5_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_5_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 6
XQ1_6_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_6_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 7
XQ1_7_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_7_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* Q1 unit 8
XQ1_8_1  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_2  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_3  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_4  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_5  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_6  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_7  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_8  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_9  c1  vn   tail vss npn13G2 Nx=1 selft=0
XQ1_8_10 c1  vn   tail vss npn13G2 Nx=1 selft=0

* ------------------------------------------------------------------------------
* String bottom and current copy
* ------------------------------------------------------------------------------
* Q4 at 0.5 uA per instance, Q3 the same count so that k1 = 1
XQ4_1    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_2    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_3    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_4    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_5    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_6    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_7    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ4_8    vq  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_1    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_2    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_3    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_4    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_5    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_6    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_7    c3  vq   vss  vss npn13G2 Nx=1 selft=0
XQ3_8    c3  vq   vss  vss npn13G2 Nx=1 selft=0
* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* RA, R1 and R0 share one 2.6 kOhm unit so that their ratio holds over
* process and mismatch. The unit is 4u by 40u because R1's flicker noise
* gave 12 % of the output noise at 2u by 20u. RB only sets the lift, so it uses a narrower unit.
* The pair's base current, drawn from vx and vn, grows towards 125 C, and
* at 4 uA a side it bent VBG down by 4.0 mV from 27 C to 125 C. RB's units
* are therefore 103.3u rather than 100u, which tilts VBG up once the trim
* has restored 27 C, and two more fixed RT units bring code 32 back.
* Typical transients at code 32 (core schematic with the ladder): VBG
* 1.1963 V, 1.1975 V and 1.1952 V at -40 C, 27 C and 125 C, with about
* 3.4 uA in RB at 27 C.

XRA1   vbg    ra1    vss rppd w=4u l=40u b=0
XRA2   ra1    ra2    vss rppd w=4u l=40u b=0
XRA3   ra2    ra3    vss rppd w=4u l=40u b=0
XRA4   ra3    ra4    vss rppd w=4u l=40u b=0
XRA5   ra4    ra5    vss rppd w=4u l=40u b=0
XRA6   ra5    ra6    vss rppd w=4u l=40u b=0
XRA7   ra6    ra7    vss rppd w=4u l=40u b=0
XRA8   ra7    ra8    vss rppd w=4u l=40u b=0
XRA9   ra8    ra9    vss rppd w=4u l=40u b=0
XRA10  ra9    ra10   vss rppd w=4u l=40u b=0
XRA11  ra10   ra11   vss rppd w=4u l=40u b=0
XRA12  ra11   ra12   vss rppd w=4u l=40u b=0
XRA13  ra12   ra13   vss rppd w=4u l=40u b=0
XRA14  ra13   ra14   vss rppd w=4u l=40u b=0
XRA15  ra14   vx     vss rppd w=4u l=40u b=0

XRB1   vx     rb1    vss rppd w=1u l=103.3u b=0
XRB2   rb1    rb2    vss rppd w=1u l=103.3u b=0
XRB3   rb2    rb3    vss rppd w=1u l=103.3u b=0
XRB4   rb3    rb4    vss rppd w=1u l=103.3u b=0
XRB5   rb4    rb5    vss rppd w=1u l=103.3u b=0
XRB6   rb5    rb6    vss rppd w=1u l=103.3u b=0
XRB7   rb6    rb7    vss rppd w=1u l=103.3u b=0
XRB8   rb7    rb8    vss rppd w=1u l=103.3u b=0
XRB9   rb8    rb9    vss rppd w=1u l=103.3u b=0
XRB10  rb9    vss    vss rppd w=1u l=103.3u b=0

XR1_1   vx     r11    vss rppd w=4u l=40u b=0
XR1_2   r11    r12    vss rppd w=4u l=40u b=0
XR1_3   r12    r13    vss rppd w=4u l=40u b=0
XR1_4   r13    r14    vss rppd w=4u l=40u b=0
XR1_5   r14    vn     vss rppd w=4u l=40u b=0

XR0_1  vn     r01    vss rppd w=4u l=40u b=0
XR0_2  r01    r02    vss rppd w=4u l=40u b=0
XR0_3  r02    r03    vss rppd w=4u l=40u b=0
XR0_4  r03    r04    vss rppd w=4u l=40u b=0
XR0_5  r04    r05    vss rppd w=4u l=40u b=0
XR0_6  r05    r06    vss rppd w=4u l=40u b=0
XR0_7  r06    r07    vss rppd w=4u l=40u b=0
XR0_8  r07    r08    vss rppd w=4u l=40u b=0
XR0_9  r08    r09    vss rppd w=4u l=40u b=0
XR0_10 r09    r010   vss rppd w=4u l=40u b=0
XR0_11 r010   r011   vss rppd w=4u l=40u b=0
XR0_12 r011   vr     vss rppd w=4u l=40u b=0

* RT, binary segments of one 2u by 2.93u unit: code 0 to 63 spans 126.0 mV
* at tt and 27 C with the switches' on-resistance, 2.00 mV a step (3.2u gave
* 2.17 mV). Five fixed units on top set VBG at code 32 with the lift above.
XRTF_1   vr     rf1    vss rppd w=2u l=2.93u b=0
XRTF_2   rf1    rf2    vss rppd w=2u l=2.93u b=0
XRTF_3   rf2    rf3    vss rppd w=2u l=2.93u b=0
XRTF_4   rf3    rf4    vss rppd w=2u l=2.93u b=0
XRTF_5   rf4    vs     vss rppd w=2u l=2.93u b=0

* segment 5
XRT5_1   vs     s5_1   vss rppd w=2u l=2.93u b=0
XRT5_2   s5_1   s5_2   vss rppd w=2u l=2.93u b=0
XRT5_3   s5_2   s5_3   vss rppd w=2u l=2.93u b=0
XRT5_4   s5_3   s5_4   vss rppd w=2u l=2.93u b=0
XRT5_5   s5_4   s5_5   vss rppd w=2u l=2.93u b=0
XRT5_6   s5_5   s5_6   vss rppd w=2u l=2.93u b=0
XRT5_7   s5_6   s5_7   vss rppd w=2u l=2.93u b=0
XRT5_8   s5_7   s5_8   vss rppd w=2u l=2.93u b=0
XRT5_9   s5_8   s5_9   vss rppd w=2u l=2.93u b=0
XRT5_10  s5_9   s5_10  vss rppd w=2u l=2.93u b=0
XRT5_11  s5_10  s5_11  vss rppd w=2u l=2.93u b=0
XRT5_12  s5_11  s5_12  vss rppd w=2u l=2.93u b=0
XRT5_13  s5_12  s5_13  vss rppd w=2u l=2.93u b=0
XRT5_14  s5_13  s5_14  vss rppd w=2u l=2.93u b=0
XRT5_15  s5_14  s5_15  vss rppd w=2u l=2.93u b=0
XRT5_16  s5_15  s5_16  vss rppd w=2u l=2.93u b=0
XRT5_17  s5_16  s5_17  vss rppd w=2u l=2.93u b=0
XRT5_18  s5_17  s5_18  vss rppd w=2u l=2.93u b=0
XRT5_19  s5_18  s5_19  vss rppd w=2u l=2.93u b=0
XRT5_20  s5_19  s5_20  vss rppd w=2u l=2.93u b=0
XRT5_21  s5_20  s5_21  vss rppd w=2u l=2.93u b=0
XRT5_22  s5_21  s5_22  vss rppd w=2u l=2.93u b=0
XRT5_23  s5_22  s5_23  vss rppd w=2u l=2.93u b=0
XRT5_24  s5_23  s5_24  vss rppd w=2u l=2.93u b=0
XRT5_25  s5_24  s5_25  vss rppd w=2u l=2.93u b=0
XRT5_26  s5_25  s5_26  vss rppd w=2u l=2.93u b=0
XRT5_27  s5_26  s5_27  vss rppd w=2u l=2.93u b=0
XRT5_28  s5_27  s5_28  vss rppd w=2u l=2.93u b=0
XRT5_29  s5_28  s5_29  vss rppd w=2u l=2.93u b=0
XRT5_30  s5_29  s5_30  vss rppd w=2u l=2.93u b=0
XRT5_31  s5_30  s5_31  vss rppd w=2u l=2.93u b=0
XRT5_32  s5_31  t4     vss rppd w=2u l=2.93u b=0

* segment 4
XRT4_1   t4     s4_1   vss rppd w=2u l=2.93u b=0
XRT4_2   s4_1   s4_2   vss rppd w=2u l=2.93u b=0
XRT4_3   s4_2   s4_3   vss rppd w=2u l=2.93u b=0
XRT4_4   s4_3   s4_4   vss rppd w=2u l=2.93u b=0
XRT4_5   s4_4   s4_5   vss rppd w=2u l=2.93u b=0
XRT4_6   s4_5   s4_6   vss rppd w=2u l=2.93u b=0
XRT4_7   s4_6   s4_7   vss rppd w=2u l=2.93u b=0
XRT4_8   s4_7   s4_8   vss rppd w=2u l=2.93u b=0
XRT4_9   s4_8   s4_9   vss rppd w=2u l=2.93u b=0
XRT4_10  s4_9   s4_10  vss rppd w=2u l=2.93u b=0
XRT4_11  s4_10  s4_11  vss rppd w=2u l=2.93u b=0
XRT4_12  s4_11  s4_12  vss rppd w=2u l=2.93u b=0
XRT4_13  s4_12  s4_13  vss rppd w=2u l=2.93u b=0
XRT4_14  s4_13  s4_14  vss rppd w=2u l=2.93u b=0
XRT4_15  s4_14  s4_15  vss rppd w=2u l=2.93u b=0
XRT4_16  s4_15  t3     vss rppd w=2u l=2.93u b=0

* segment 3
XRT3_1   t3     s3_1   vss rppd w=2u l=2.93u b=0
XRT3_2   s3_1   s3_2   vss rppd w=2u l=2.93u b=0
XRT3_3   s3_2   s3_3   vss rppd w=2u l=2.93u b=0
XRT3_4   s3_3   s3_4   vss rppd w=2u l=2.93u b=0
XRT3_5   s3_4   s3_5   vss rppd w=2u l=2.93u b=0
XRT3_6   s3_5   s3_6   vss rppd w=2u l=2.93u b=0
XRT3_7   s3_6   s3_7   vss rppd w=2u l=2.93u b=0
XRT3_8   s3_7   t2     vss rppd w=2u l=2.93u b=0

* segment 2
XRT2_1   t2     s2_1   vss rppd w=2u l=2.93u b=0
XRT2_2   s2_1   s2_2   vss rppd w=2u l=2.93u b=0
XRT2_3   s2_2   s2_3   vss rppd w=2u l=2.93u b=0
XRT2_4   s2_3   t1     vss rppd w=2u l=2.93u b=0

* segment 1
XRT1_1   t1     s1_1   vss rppd w=2u l=2.93u b=0
XRT1_2   s1_1   t0     vss rppd w=2u l=2.93u b=0

* segment 0
XRT0_1   t0     vq     vss rppd w=2u l=2.93u b=0

* ------------------------------------------------------------------------------
* Trim switches
* ------------------------------------------------------------------------------
* A low trim bit shorts its segment, so a higher code gives a higher VBG.
* Each switch is 720 um wide to keep the summed on-resistance of all six
* below 20 Ohm at slow_cold, because their gates follow VDD.
XMS5  vs   g5  t4  vss sg13_hv_nmos w=720u l=0.45u ng=72    $ 2.8 Ohm at VGS 1.9 V
XMS4  t4   g4  t3  vss sg13_hv_nmos w=720u l=0.45u ng=72    $ same
XMS3  t3   g3  t2  vss sg13_hv_nmos w=720u l=0.45u ng=72    $ same
XMS2  t2   g2  t1  vss sg13_hv_nmos w=720u l=0.45u ng=72    $ same
XMS1  t1   g1  t0  vss sg13_hv_nmos w=720u l=0.45u ng=72    $ same
XMS0  t0   g0  vq  vss sg13_hv_nmos w=720u l=0.45u ng=72    $ same

* trim inverters
* Above the core loop's bandwidth the switches' gate capacitance carries
* supply ripple into the string, so the inverters run from vt, a copy of VDD
* filtered near 50 kHz.
XMRT  vt  vss vdd vdd sg13_hv_pmos w=0.5u l=16u ng=1        $ triode, about 0.5 MOhm tt, leakage only so vt stays at VDD; at 60u Newton failed at slow_cold
XCT   vt  vss cap_cmim w=62u l=62u                          $ 5.6 pF, so the pole stays where 60u and 1.5 pF put it
XMTP5 g5 trim5 vt  vt  sg13_hv_pmos w=1u l=0.5u ng=1        $ static, leakage only
XMTN5 g5 trim5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ static, leakage only
XMTP4 g4 trim4 vt  vt  sg13_hv_pmos w=1u l=0.5u ng=1        $ same
XMTN4 g4 trim4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ same
XMTP3 g3 trim3 vt  vt  sg13_hv_pmos w=1u l=0.5u ng=1        $ same
XMTN3 g3 trim3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ same
XMTP2 g2 trim2 vt  vt  sg13_hv_pmos w=1u l=0.5u ng=1        $ same
XMTN2 g2 trim2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ same
XMTP1 g1 trim1 vt  vt  sg13_hv_pmos w=1u l=0.5u ng=1        $ same
XMTN1 g1 trim1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ same
XMTP0 g0 trim0 vt  vt  sg13_hv_pmos w=1u l=0.5u ng=1        $ same
XMTN0 g0 trim0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1        $ same

* ------------------------------------------------------------------------------
* Amplifier loads and collector cascodes
* ------------------------------------------------------------------------------
XMPL2  s2  pl  ls2 vdd sg13_hv_pmos w=64u l=16u ng=8       $ long for 1/f noise; eight 8u fingers at I, so VSG and VDSAT stay as at I/8
XMPL1  s1  pl  ls1 vdd sg13_hv_pmos w=64u l=16u ng=8       $ matched to MPL2
* The degeneration slows the loads' mirror (pl) by 1 + gm RS. Without CL1
* and CL2 the tail, which follows I, outran the mirror at start, d1 fell,
* VBG overshot and the start-up re-engaged in a limit cycle at fast_hot and
* -40 C. The capacitors act far above 10 Hz, so the noise gain stays.
XRL2_1 vdd    rl2_1  vss rppd w=1u l=100u b=0              $ degeneration, 52 kOhm, gm RS 1.3 at tt
XRL2_2 rl2_1  ls2    vss rppd w=1u l=100u b=0
XRL1_1 vdd    rl1_1  vss rppd w=1u l=100u b=0              $ matched to RL2
XRL1_2 rl1_1  ls1    vss rppd w=1u l=100u b=0
XCL2_1 ls2 vdd cap_cmim w=70.7u l=70.7u                     $ 15 pF in two halves, bypasses RL2 above about 200 kHz; MIM.g allows 5625 um2 a device
XCL2_2 ls2 vdd cap_cmim w=70.7u l=70.7u
XCL1_1 ls1 vdd cap_cmim w=70.7u l=70.7u                     $ matched to CL2
XCL1_2 ls1 vdd cap_cmim w=70.7u l=70.7u
* vcp is shared with the other cascodes, so the loads' VDS falls by I RS
* to about their VDSAT (0.20 V against 0.22 V at tt). A gate of their own,
* I RS below vcp through four RL units, gave 0.36 V but stopped Newton at
* 125 C in every bench, so no operating point there.
XMPC2  pl  vcp s2  vdd sg13_hv_pmos w=32u l=1u ng=4         $ cascode, rout above 9000 VT/I
XMPC1  d1  vcp s1  vdd sg13_hv_pmos w=32u l=1u ng=4         $ matched to MPC2
XMNC2  pl  vcq c2  vss sg13_hv_nmos w=32u l=1u ng=4         $ holds Q2 collector near 0.97 V
XMNC1  d1  vcq c1  vss sg13_hv_nmos w=32u l=1u ng=4         $ holds Q1 collector near 0.97 V

XMNT   tail nb vss vss sg13_hv_nmos w=8u l=8u ng=2          $ tail, 2 I (four MN7 units), long for matching

* ------------------------------------------------------------------------------
* Shunt
* ------------------------------------------------------------------------------
XMNF   vdd d1  amp vss sg13_hv_nmos w=4u l=2u ng=1          $ level shift, puts d1 mid-window between the two cascodes
XMNFS  amp nb   vss vss sg13_hv_nmos w=2u l=8u ng=1          $ follower sink, 2 uA
XMX    vbg gate vss vss sg13_hv_nmos w=10u l=1u ng=2         $ shunt, 5 uA to 20 uA

* Above about 2 V at 2.7 V the amplifier runs out of headroom (the loads'
* degeneration and the cascode bias collapse at four times I), d1 falls, the
* shunt lets go and the positive self-bias loop holds VBG near 2.5 V. The
* guard, a follower from VBG, holds MX's gate at VBG less its threshold, so
* the shunt always wins above that point. In the live state it carries at
* most 88 nA, from VDD, none from VBG (core_start's guard_na, ten seeds at
* ff MOS, wcs passives, 125 C, 2.7 V, make corners on 81f65e2).
XMXG   vdd vbg  gate vss sg13_hv_nmos w=8u l=1u ng=1         $ guard; 2u by 2u left a state at 2.2 V at ss, bcs, -40 C, 2.7 V
XCC    d1  vbg cap_cmim w=73u l=73u                         $ Miller compensation, 8 pF, eight times the pair's gm; 4 pF rang near 330 kHz after start

* ------------------------------------------------------------------------------
* Current amplifier
* ------------------------------------------------------------------------------
* K = k1 k2 = 1 x 11/2
XMP2   k2  pk  vdd vdd sg13_hv_pmos w=8u l=4u ng=2          $ two units of 4/4, I from Q3
XMP2C  pk  vcp k2  vdd sg13_hv_pmos w=8u l=1u ng=2          $ cascode
XMNC3  pk  vcq c3  vss sg13_hv_nmos w=16u l=1u ng=4         $ Q3 collector cascode on vcq
XMP3   k3  pkf vdd vdd sg13_hv_pmos w=44u l=4u ng=11        $ eleven units, K I into VBG, gate filtered
XMP3C  vbg vcp k3  vdd sg13_hv_pmos w=44u l=1u ng=11        $ cascode for supply rejection

* The self-bias loop (VBG, string, Q4, Q3, MP2, MP3, VBG) has a gain near
* 2.9 and is positive, so with its gate held VBG runs away to a rail. The shunt
* loop can only hold it where the positive loop is the slower of the two, so
* MP3's gate is filtered near 53 kHz, far under the shunt loop's crossover.
* A longer filter (2 MOhm, well on VDD) slowed the start at 2.7 V past 50 us.
XMRF   pk  vss pkf pk  sg13_hv_pmos w=0.5u l=20u ng=1       $ triode, well on its source: 0.6 MOhm tt, 1.0 MOhm slow at 2.7 V
XCF    pkf vdd cap_cmim w=58u l=58u                         $ 5 pF, filter pole near 53 kHz at tt

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMPT   kt  pk  vdd vdd sg13_hv_pmos w=4u l=4u ng=1          $ one unit, I/2
XMPTC  nb  vcp kt  vdd sg13_hv_pmos w=4u l=1u ng=1          $ cascode
XMN7   nb  nb  vss vss sg13_hv_nmos w=2u l=8u ng=1          $ NMOS mirror unit

XMNV   vcp nb  vss vss sg13_hv_nmos w=2u l=8u ng=1          $ one unit for the PMOS cascode bias
XMPV   vcp vcp vh  vdd sg13_hv_pmos w=4u l=1u ng=1          $ density and well of MPTC, so the cascode sources sit at vh

XRV1   vdd    rv1    vss rppd w=1u l=100u b=0              $ I/2 through six units puts vh 0.25 V, 0.33 V, 0.44 V below VDD
XRV2   rv1    rv2    vss rppd w=1u l=100u b=0              $ (slow_cold, tt, fast_hot): PTAT, as the top devices' VDSAT
XRV3   rv2    rv3    vss rppd w=1u l=100u b=0
XRV4   rv3    rv4    vss rppd w=1u l=100u b=0
XRV5   rv4    rv5    vss rppd w=1u l=100u b=0
XRV6   rv5    vh     vss rppd w=1u l=100u b=0              $ a seventh unit leaves MPBC (drain on vcn) under 100 mV at slow_cold

* One gate, vcq, for the five NMOS collector cascodes, one VSG above vq, so
* that each collector sits a fixed VCB above the npns' bases. vq moves by
* tens of mV while VBG overshoots during a start, and stays low until the
* npns take current, so no collector follows VBG or rises during the
* injection.
*
* MPB's I/2 goes into VBG beside MP3's K I, through the diode MNB, which
* lifts MPBC's drain one VGS above VBG, so this current stops well before
* VBG reaches VDD. Fed straight into VBG it cut the one-live-state deficit
* above the live point by 5.7 uA near 2 V at ss MOS, bcs passives, -40 C,
* 2.7 V.
XMPB   kb  pk  vdd vdd sg13_hv_pmos w=4u l=4u ng=1          $ one unit, I/2 into VBG, part of the shunt's current
XMPBC  vcn vcp kb  vdd sg13_hv_pmos w=4u l=1u ng=1          $ cascode
XMNB   vcn vcn vbg vss sg13_hv_nmos w=40u l=1u ng=4         $ sits on VBG, wide: its VGS sets where the I/2 stops

XMPQ   kq  pk  vdd vdd sg13_hv_pmos w=4u l=4u ng=1          $ one unit, I/2, for the follower
XMPQC  vcq vcp kq  vdd sg13_hv_pmos w=4u l=1u ng=1          $ cascode
XMPF   vss vq  vcq vcq sg13_hv_pmos w=1u l=2u ng=1          $ follower on vq, well on its source; dense so that Q5's VCB stays 0.15 V at -40 C (0.06 V at 2u)

XMPI   ki  pk  vdd vdd sg13_hv_pmos w=4u l=4u ng=1          $ one unit, ibias = I/2
XMPIC  ibias vcp ki vdd sg13_hv_pmos w=4u l=1u ng=1         $ cascode

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
Xstart vdd vss pk vcp gate vq vcq st d1 startup

.ends bgr_core_open

.subckt bgr_core vdd vss vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias
Xopen vdd vss vbg trim0 trim1 trim2 trim3 trim4 trim5 ibias vg vg st bgr_core_open
.ends bgr_core

* ------------------------------------------------------------------------------
* Start-up, drawn inside the core
* ------------------------------------------------------------------------------
* The injection is released on a copy of I taken from Q5 beside the string
* diode, and never on the level of VBG, because the loaded core can rest
* near 0.8 V. Q5 sees no injected current, so the release can't hold itself.
* The threshold is a Widlar copy of I from the same diode: QW's current grows
* only with the log of I, so Q5 passes it at a fixed share of the live
* current, set by RW over R1 at every corner and temperature. The diode MPK
* takes what Q5 draws beyond the threshold, so sn stays one VSG below VDD
* and Q5 stays forward. A current comparator turns that excess into st,
* which swings rail to rail and drives every injector.

.subckt startup vdd vss pk vcp vg vq vcq st d1

* ------------------------------------------------------------------------------
* Release threshold
* ------------------------------------------------------------------------------
* Q5 (I) passes QW at I = VT ln(16/8) / RW, which is (ln 2 / ln 8) (R1 / RW)
* = 0.56 of the live I. A fixed PMOS current here released at 0.19 of the
* live I at 125 C and at 0.54 at -40 C. Half as many units in Q5 and QW
* spread the release too far over mismatch at -40 C.
XQW_1  cw  vq  ew  vss npn13G2 Nx=1 selft=0                 $ sixteen units, twice Q4
XQW_2  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_3  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_4  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_5  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_6  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_7  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_8  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_9  cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_10 cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_11 cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_12 cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_13 cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_14 cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_15 cw  vq  ew  vss npn13G2 Nx=1 selft=0
XQW_16 cw  vq  ew  vss npn13G2 Nx=1 selft=0

* RW, 7.8 kOhm: two strings of six of R1's units. Seven units (0.48 of the
* live I) left 0.47 uA of open-loop surplus for one seed at ss MOS, bcs
* passives, -40 C, 2.7 V.
XRW_1  ew     rw1    vss rppd w=4u l=40u b=0
XRW_2  rw1    rw2    vss rppd w=4u l=40u b=0
XRW_3  rw2    rw3    vss rppd w=4u l=40u b=0
XRW_4  rw3    rw4    vss rppd w=4u l=40u b=0
XRW_5  rw4    rw5    vss rppd w=4u l=40u b=0
XRW_6  rw5    vss    vss rppd w=4u l=40u b=0
XRW_7  ew     rw7    vss rppd w=4u l=40u b=0
XRW_8  rw7    rw8    vss rppd w=4u l=40u b=0
XRW_9  rw8    rw9    vss rppd w=4u l=40u b=0
XRW_10 rw9    rw10   vss rppd w=4u l=40u b=0
XRW_11 rw10   rw11   vss rppd w=4u l=40u b=0
XRW_12 rw11   vss    vss rppd w=4u l=40u b=0

XMNCW  pw  vcq cw  vss sg13_hv_nmos w=4u l=1u ng=1          $ cascode, density of MNC5, so QW's VCE matches Q5's
XMPW   pw  pw  vdd vdd sg13_hv_pmos w=4u l=8u ng=1          $ mirror input, long for matching
XMPS   sn  pw  vdd vdd sg13_hv_pmos w=4u l=8u ng=1          $ threshold into sn, matched to MPW

* ------------------------------------------------------------------------------
* Release sense and comparator
* ------------------------------------------------------------------------------
XMNC5  sn  vcq c5  vss sg13_hv_nmos w=4u l=1u ng=1          $ cascode on vcq, narrow: c5 stays below 1.2 V during the start
XQ5_1  c5  vq  vss vss npn13G2 Nx=1 selft=0                 $ eight units, as Q4: I
XQ5_2  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_3  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_4  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_5  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_6  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_7  c5  vq  vss vss npn13G2 Nx=1 selft=0
XQ5_8  c5  vq  vss vss npn13G2 Nx=1 selft=0
XMPK   sn  sn  vdd vdd sg13_hv_pmos w=2u l=4u ng=1          $ clamp, carries Q5's excess once released

XMPR   rl  sn  vdd vdd sg13_hv_pmos w=1u l=4u ng=1          $ half of MPK's excess
XMND   rl  rl  vss vss sg13_hv_nmos w=0.5u l=4u ng=1        $ mirror input
XMNS   st  rl  vss vss sg13_hv_nmos w=16u l=4u ng=4         $ 32 times MND; at 8 times MPSU's pull-up moved the release by 0.18 uA
XMPSU  st  vss vdd vdd sg13_hv_pmos w=0.5u l=64u ng=1       $ about 0.7 uA; with 128u the injection came late in the ramp and the VBIC pair stalled

* ------------------------------------------------------------------------------
* Injection and hold
* ------------------------------------------------------------------------------
XMNI   pk  st  vss vss sg13_hv_nmos w=0.5u l=40u ng=1       $ a few uA out of the current-amplifier diode
XMNIC  vcp st  vss vss sg13_hv_nmos w=0.5u l=40u ng=1       $ turns the PMOS cascodes on
XMNG   vg  st  vss vss sg13_hv_nmos w=8u l=1u ng=2          $ holds the shunt off while starting, stronger than MNF with d1 at VDD

* d1 is held near its working level while starting. Without the hold the
* amplifier's output stood at the rail when st fell, the shunt emptied VBG
* and the start-up took hold again, two or three times at ff MOS, bcs
* passives, -40 C and 3.6 V. The two diodes copy MNF's and MX's VGS, so the
* shunt takes over near its working current.
XMNH   d1  st  h1  vss sg13_hv_nmos w=4u l=1u ng=1          $ switch
XMNH1  h1  h1  h2  vss sg13_hv_nmos w=4u l=2u ng=1          $ as MNF
XMNH2  h2  h2  vss vss sg13_hv_nmos w=20u l=1u ng=2         $ as MX

XMNHL  h1  vdd vss vss sg13_hv_nmos w=0.5u l=200u ng=1      $ DC path for h1 and h2 once released, about 1 MOhm; without it Newton failed at tt and slow_cold

.ends startup
