* kit reference stage: C-element ring stage with reset and load, of sg13g2_stdcell cells
.subckt kit_stage F R Y RST LD VDD VSS
* Y falls on F high and R low, rises on F low and R high, and holds otherwise;
* RST high gives Y = LD.
* The input that follows F, which switches last in a ring, takes the pin whose
* transistor sits next to the output in its series stack: A of each NAND and
* A2 of the O21AI.
xfb fb F VDD VSS sg13g2_inv_1
xboth both fb R VDD VSS sg13g2_nand2_1
xeither either R fb Y VDD VSS sg13g2_o21ai_1
xcombine yc either both VDD VSS sg13g2_nand2_1
xload Y yc LD RST VDD VSS sg13g2_mux2_1
.ends kit_stage
