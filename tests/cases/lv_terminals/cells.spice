* The cells of bench deck
.subckt shifter VDD VSS IN OUT
+ BIAS
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN OUT IN mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMH mid BIAS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
