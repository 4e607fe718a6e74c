* A hand-written extraction of the LNA's stage 1 in the form Magic writes it: M1 with drain and
* source swapped (the device is symmetric), the unlabelled cascode node as a_1_2#, and parasitic
* capacitors between labelled and unlabelled nets. Used by tests/test_lna_netlist.py.
.subckt lna vdd vss rfin rfout ibias ibias2 vcas
XM0 a_1_2# vcas d1 vss sg13_lv_nmos w=20u l=0.13u ng=8 m=8 rfmode=1
XM2 s1 g1 a_1_2# vss sg13_lv_nmos w=20u l=0.13u ng=8 m=14 rfmode=1
C0 a_1_2# s1 80f
C1 g1 vss 0.1p
C2 g1 s1 20f
C3 d1 a_1_2# 40f
C4 a_9_9# vss 5f
C5 d1 vdd 30f
C6 d1 vdd 6f
.ends lna
