* Known-answer netlist for the finger merge: two parallel groups, one written with
* drain and source swapped on a finger, and devices that must stay apart
.subckt pair VDD VSS IN OUT BIAS

* NMOS group, no ng: XA2 is swapped and in upper case, XA3 has l in nm and continues
XA1 OUT IN mid VSS sg13_lv_nmos w=1u l=0.13u as=0.30p ad=0.20p ps=2.0u pd=1.0u pre_layout=0
XA2 mid in OUT vss SG13_LV_NMOS W=1U L=0.13U AS=0.50p AD=0.10p PS=3.0u PD=0.5u PRE_LAYOUT=0
XA3 OUT IN mid VSS sg13_lv_nmos w = 2u l=130n
+ as=9e-13 ad=4e-13
+ ps=4u pd=2u pre_layout=0

* PMOS group with ng
XB1 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.4p ad=0.6p ps=3u pd=4u pre_layout=0
XB2 VDD IN OUT VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.2p ad=0.8p ps=6u pd=5u pre_layout=0

* another gate, another length, another instance parameter
XC1 OUT BIAS mid VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.2p ps=2u pd=1u pre_layout=0
XL1 OUT IN mid VSS sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.2p ps=2u pd=1u pre_layout=0
XP1 OUT IN mid VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.2p ps=2u pd=1u pre_layout=1

* series pair on one gate
XS1 mid IN tail VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.2p ps=2u pd=1u pre_layout=0
XS2 tail IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.2p ps=2u pd=1u pre_layout=0

* shorted dummies
XD1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u as=42p ad=0.2p ps=300u pd=1u pre_layout=0
XD2 vdd VDD Vdd VDD sg13_lv_pmos w=1u l=0.13u as=0 ad=0.2p ps=0 pd=1u pre_layout=0

* resistors and capacitors, two of them in parallel
R1 OUT VDD 10k
R2 OUT VDD 10k
XR1 IN BIAS VSS rppd w=0.5u l=5u b=0
C1 OUT VSS 3.6e-13
Cw2 IN VSS 1.5fF
.ends pair
