* ==============================================================================
* dec3to8.spice             CODE to one-hot selects, HV CMOS
* ==============================================================================
.subckt dec3to8 vdd vss code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7

* Input inverters
xmn_inv0   codeb0   code0  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum L, fan-out of five gates
xmp_inv0   codeb0   code0  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges
xmn_inv1   codeb1   code1  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum L, fan-out of five gates
xmp_inv1   codeb1   code1  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges
xmn_inv2   codeb2   code2  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; minimum L, fan-out of five gates
xmp_inv2   codeb2   code2  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* True-phase buffers
xmn_buf0   codet0   codeb0 vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; same as the input inverter
xmp_buf0   codet0   codeb0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; same as the input inverter
xmn_buf1   codet1   codeb1 vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; same as the input inverter
xmp_buf1   codet1   codeb1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; same as the input inverter
xmn_buf2   codet2   codeb2 vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; same as the input inverter
xmp_buf2   codet2   codeb2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; same as the input inverter

* Code 0
xmn_nand0a selb0    codeb2 stack0_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand0b stack0_2 codeb1 stack0_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand0c stack0_1 codeb0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand0a selb0    codeb2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand0b selb0    codeb1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand0c selb0    codeb0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out0   sel0     selb0  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out0   sel0     selb0  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 1
xmn_nand1a selb1    codeb2 stack1_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand1b stack1_2 codeb1 stack1_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand1c stack1_1 codet0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand1a selb1    codeb2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand1b selb1    codeb1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand1c selb1    codet0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out1   sel1     selb1  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out1   sel1     selb1  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 2
xmn_nand2a selb2    codeb2 stack2_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand2b stack2_2 codet1 stack2_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand2c stack2_1 codeb0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand2a selb2    codeb2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand2b selb2    codet1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand2c selb2    codeb0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out2   sel2     selb2  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out2   sel2     selb2  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 3
xmn_nand3a selb3    codeb2 stack3_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand3b stack3_2 codet1 stack3_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand3c stack3_1 codet0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand3a selb3    codeb2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand3b selb3    codet1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand3c selb3    codet0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out3   sel3     selb3  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out3   sel3     selb3  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 4
xmn_nand4a selb4    codet2 stack4_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand4b stack4_2 codeb1 stack4_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand4c stack4_1 codeb0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand4a selb4    codet2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand4b selb4    codeb1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand4c selb4    codeb0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out4   sel4     selb4  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out4   sel4     selb4  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 5
xmn_nand5a selb5    codet2 stack5_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand5b stack5_2 codeb1 stack5_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand5c stack5_1 codet0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand5a selb5    codet2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand5b selb5    codeb1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand5c selb5    codet0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out5   sel5     selb5  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out5   sel5     selb5  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 6
xmn_nand6a selb6    codet2 stack6_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand6b stack6_2 codet1 stack6_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand6c stack6_1 codeb0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand6a selb6    codet2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand6b selb6    codet1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand6c selb6    codeb0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out6   sel6     selb6  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out6   sel6     selb6  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Code 7
xmn_nand7a selb7    codet2 stack7_2 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand7b stack7_2 codet1 stack7_1 vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmn_nand7c stack7_1 codet0 vss      vss sg13_hv_nmos w=3u l=0.45u ng=1  ; three in series, inverter strength
xmp_nand7a selb7    codet2 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand7b selb7    codet1 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmp_nand7c selb7    codet0 vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; single PMOS pulls up, as in the inverter
xmn_out7   sel7     selb7  vss      vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drives one mux NMOS gate
xmp_out7   sel7     selb7  vdd      vdd sg13_hv_pmos w=2u l=0.45u ng=1  ; twice the NMOS for equal edges

* Wire load estimate
cw_codeb0   codeb0   vss 5f
cw_codet0   codet0   vss 5f
cw_codeb1   codeb1   vss 5f
cw_codet1   codet1   vss 5f
cw_codeb2   codeb2   vss 5f
cw_codet2   codet2   vss 5f
cw_stack0_2 stack0_2 vss 1f
cw_stack0_1 stack0_1 vss 1f
cw_stack1_2 stack1_2 vss 1f
cw_stack1_1 stack1_1 vss 1f
cw_stack2_2 stack2_2 vss 1f
cw_stack2_1 stack2_1 vss 1f
cw_stack3_2 stack3_2 vss 1f
cw_stack3_1 stack3_1 vss 1f
cw_stack4_2 stack4_2 vss 1f
cw_stack4_1 stack4_1 vss 1f
cw_stack5_2 stack5_2 vss 1f
cw_stack5_1 stack5_1 vss 1f
cw_stack6_2 stack6_2 vss 1f
cw_stack6_1 stack6_1 vss 1f
cw_stack7_2 stack7_2 vss 1f
cw_stack7_1 stack7_1 vss 1f

.ends dec3to8
