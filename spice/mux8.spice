* ==============================================================================
* mux8.spice                1-of-8 HV transmission-gate multiplexer
* ==============================================================================
.subckt mux8 vdd vss in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 out

* Gate 0
xmn0 in0 sel0  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp0 in0 selb0 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 1
xmn1 in1 sel1  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp1 in1 selb1 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 2
xmn2 in2 sel2  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp2 in2 selb2 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 3
xmn3 in3 sel3  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp3 in3 selb3 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 4
xmn4 in4 sel4  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp4 in4 selb4 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 5
xmn5 in5 sel5  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp5 in5 selb5 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 6
xmn6 in6 sel6  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp6 in6 selb6 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

* Gate 7
xmn7 in7 sel7  out vss sg13_hv_nmos w=2u l=0.5u ng=1  ; 1.8 kOhm worst on, 43 MHz pole with 2 pF
xmp7 in7 selb7 out vdd sg13_hv_pmos w=2u l=0.5u ng=1  ; as the NMOS, 22 uV leakage error hot

.ends mux8
