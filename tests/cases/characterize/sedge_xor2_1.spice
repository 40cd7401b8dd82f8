* sedge_xor2_1 schematic from cells/sedge_xor2_1.cdl in the form that signoff extract writes.
* It is not an extraction: the devices keep the kit's schematic defaults (pre_layout=1,
* diffusion from w) and there are no wiring capacitors.
.subckt sedge_xor2_1 X A B VDD VSS
XMN0 nor_ab A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMN1 nor_ab B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP0 stack_p A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP1 nor_ab B stack_p VDD sg13_lv_pmos w=1.0u l=0.13u
XMN2 X nor_ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 X B stack_n VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 stack_n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 pull_up A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 pull_up B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 X nor_ab pull_up VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sedge_xor2_1
