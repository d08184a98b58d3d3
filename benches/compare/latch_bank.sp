latch_bank: 256 sg13g2_dlhq_1 latches holding a checkerboard with their gates closed, the cells that the macro replaces, in their idle state
* typed out by benches/compare/gen_compare.py, edit the generator and not this file

* the bank's supply is its own; the gate and data drivers sit on the bench's
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VSS VSS 0 0
VLOW LOW_IN 0 0
VHIGH HIGH_IN 0 {vdd}

* one gate driver a word, held low; one data driver a bit, holding word 0's pattern
XBG0 G0 LOW_IN VDDB VSS sg13g2_buf_1
XBG1 G1 LOW_IN VDDB VSS sg13g2_buf_1
XBG2 G2 LOW_IN VDDB VSS sg13g2_buf_1
XBG3 G3 LOW_IN VDDB VSS sg13g2_buf_1
XBG4 G4 LOW_IN VDDB VSS sg13g2_buf_1
XBG5 G5 LOW_IN VDDB VSS sg13g2_buf_1
XBG6 G6 LOW_IN VDDB VSS sg13g2_buf_1
XBG7 G7 LOW_IN VDDB VSS sg13g2_buf_1
XBG8 G8 LOW_IN VDDB VSS sg13g2_buf_1
XBG9 G9 LOW_IN VDDB VSS sg13g2_buf_1
XBG10 G10 LOW_IN VDDB VSS sg13g2_buf_1
XBG11 G11 LOW_IN VDDB VSS sg13g2_buf_1
XBG12 G12 LOW_IN VDDB VSS sg13g2_buf_1
XBG13 G13 LOW_IN VDDB VSS sg13g2_buf_1
XBG14 G14 LOW_IN VDDB VSS sg13g2_buf_1
XBG15 G15 LOW_IN VDDB VSS sg13g2_buf_1
XBD0 D0 LOW_IN VDDB VSS sg13g2_buf_1
XBD1 D1 HIGH_IN VDDB VSS sg13g2_buf_1
XBD2 D2 LOW_IN VDDB VSS sg13g2_buf_1
XBD3 D3 HIGH_IN VDDB VSS sg13g2_buf_1
XBD4 D4 LOW_IN VDDB VSS sg13g2_buf_1
XBD5 D5 HIGH_IN VDDB VSS sg13g2_buf_1
XBD6 D6 LOW_IN VDDB VSS sg13g2_buf_1
XBD7 D7 HIGH_IN VDDB VSS sg13g2_buf_1
XBD8 D8 LOW_IN VDDB VSS sg13g2_buf_1
XBD9 D9 HIGH_IN VDDB VSS sg13g2_buf_1
XBD10 D10 LOW_IN VDDB VSS sg13g2_buf_1
XBD11 D11 HIGH_IN VDDB VSS sg13g2_buf_1
XBD12 D12 LOW_IN VDDB VSS sg13g2_buf_1
XBD13 D13 HIGH_IN VDDB VSS sg13g2_buf_1
XBD14 D14 LOW_IN VDDB VSS sg13g2_buf_1
XBD15 D15 HIGH_IN VDDB VSS sg13g2_buf_1

XL0_0 Q0_0 D0 G0 VDD VSS sg13g2_dlhq_1
XL0_1 Q0_1 D1 G0 VDD VSS sg13g2_dlhq_1
XL0_2 Q0_2 D2 G0 VDD VSS sg13g2_dlhq_1
XL0_3 Q0_3 D3 G0 VDD VSS sg13g2_dlhq_1
XL0_4 Q0_4 D4 G0 VDD VSS sg13g2_dlhq_1
XL0_5 Q0_5 D5 G0 VDD VSS sg13g2_dlhq_1
XL0_6 Q0_6 D6 G0 VDD VSS sg13g2_dlhq_1
XL0_7 Q0_7 D7 G0 VDD VSS sg13g2_dlhq_1
XL0_8 Q0_8 D8 G0 VDD VSS sg13g2_dlhq_1
XL0_9 Q0_9 D9 G0 VDD VSS sg13g2_dlhq_1
XL0_10 Q0_10 D10 G0 VDD VSS sg13g2_dlhq_1
XL0_11 Q0_11 D11 G0 VDD VSS sg13g2_dlhq_1
XL0_12 Q0_12 D12 G0 VDD VSS sg13g2_dlhq_1
XL0_13 Q0_13 D13 G0 VDD VSS sg13g2_dlhq_1
XL0_14 Q0_14 D14 G0 VDD VSS sg13g2_dlhq_1
XL0_15 Q0_15 D15 G0 VDD VSS sg13g2_dlhq_1
XL1_0 Q1_0 D0 G1 VDD VSS sg13g2_dlhq_1
XL1_1 Q1_1 D1 G1 VDD VSS sg13g2_dlhq_1
XL1_2 Q1_2 D2 G1 VDD VSS sg13g2_dlhq_1
XL1_3 Q1_3 D3 G1 VDD VSS sg13g2_dlhq_1
XL1_4 Q1_4 D4 G1 VDD VSS sg13g2_dlhq_1
XL1_5 Q1_5 D5 G1 VDD VSS sg13g2_dlhq_1
XL1_6 Q1_6 D6 G1 VDD VSS sg13g2_dlhq_1
XL1_7 Q1_7 D7 G1 VDD VSS sg13g2_dlhq_1
XL1_8 Q1_8 D8 G1 VDD VSS sg13g2_dlhq_1
XL1_9 Q1_9 D9 G1 VDD VSS sg13g2_dlhq_1
XL1_10 Q1_10 D10 G1 VDD VSS sg13g2_dlhq_1
XL1_11 Q1_11 D11 G1 VDD VSS sg13g2_dlhq_1
XL1_12 Q1_12 D12 G1 VDD VSS sg13g2_dlhq_1
XL1_13 Q1_13 D13 G1 VDD VSS sg13g2_dlhq_1
XL1_14 Q1_14 D14 G1 VDD VSS sg13g2_dlhq_1
XL1_15 Q1_15 D15 G1 VDD VSS sg13g2_dlhq_1
XL2_0 Q2_0 D0 G2 VDD VSS sg13g2_dlhq_1
XL2_1 Q2_1 D1 G2 VDD VSS sg13g2_dlhq_1
XL2_2 Q2_2 D2 G2 VDD VSS sg13g2_dlhq_1
XL2_3 Q2_3 D3 G2 VDD VSS sg13g2_dlhq_1
XL2_4 Q2_4 D4 G2 VDD VSS sg13g2_dlhq_1
XL2_5 Q2_5 D5 G2 VDD VSS sg13g2_dlhq_1
XL2_6 Q2_6 D6 G2 VDD VSS sg13g2_dlhq_1
XL2_7 Q2_7 D7 G2 VDD VSS sg13g2_dlhq_1
XL2_8 Q2_8 D8 G2 VDD VSS sg13g2_dlhq_1
XL2_9 Q2_9 D9 G2 VDD VSS sg13g2_dlhq_1
XL2_10 Q2_10 D10 G2 VDD VSS sg13g2_dlhq_1
XL2_11 Q2_11 D11 G2 VDD VSS sg13g2_dlhq_1
XL2_12 Q2_12 D12 G2 VDD VSS sg13g2_dlhq_1
XL2_13 Q2_13 D13 G2 VDD VSS sg13g2_dlhq_1
XL2_14 Q2_14 D14 G2 VDD VSS sg13g2_dlhq_1
XL2_15 Q2_15 D15 G2 VDD VSS sg13g2_dlhq_1
XL3_0 Q3_0 D0 G3 VDD VSS sg13g2_dlhq_1
XL3_1 Q3_1 D1 G3 VDD VSS sg13g2_dlhq_1
XL3_2 Q3_2 D2 G3 VDD VSS sg13g2_dlhq_1
XL3_3 Q3_3 D3 G3 VDD VSS sg13g2_dlhq_1
XL3_4 Q3_4 D4 G3 VDD VSS sg13g2_dlhq_1
XL3_5 Q3_5 D5 G3 VDD VSS sg13g2_dlhq_1
XL3_6 Q3_6 D6 G3 VDD VSS sg13g2_dlhq_1
XL3_7 Q3_7 D7 G3 VDD VSS sg13g2_dlhq_1
XL3_8 Q3_8 D8 G3 VDD VSS sg13g2_dlhq_1
XL3_9 Q3_9 D9 G3 VDD VSS sg13g2_dlhq_1
XL3_10 Q3_10 D10 G3 VDD VSS sg13g2_dlhq_1
XL3_11 Q3_11 D11 G3 VDD VSS sg13g2_dlhq_1
XL3_12 Q3_12 D12 G3 VDD VSS sg13g2_dlhq_1
XL3_13 Q3_13 D13 G3 VDD VSS sg13g2_dlhq_1
XL3_14 Q3_14 D14 G3 VDD VSS sg13g2_dlhq_1
XL3_15 Q3_15 D15 G3 VDD VSS sg13g2_dlhq_1
XL4_0 Q4_0 D0 G4 VDD VSS sg13g2_dlhq_1
XL4_1 Q4_1 D1 G4 VDD VSS sg13g2_dlhq_1
XL4_2 Q4_2 D2 G4 VDD VSS sg13g2_dlhq_1
XL4_3 Q4_3 D3 G4 VDD VSS sg13g2_dlhq_1
XL4_4 Q4_4 D4 G4 VDD VSS sg13g2_dlhq_1
XL4_5 Q4_5 D5 G4 VDD VSS sg13g2_dlhq_1
XL4_6 Q4_6 D6 G4 VDD VSS sg13g2_dlhq_1
XL4_7 Q4_7 D7 G4 VDD VSS sg13g2_dlhq_1
XL4_8 Q4_8 D8 G4 VDD VSS sg13g2_dlhq_1
XL4_9 Q4_9 D9 G4 VDD VSS sg13g2_dlhq_1
XL4_10 Q4_10 D10 G4 VDD VSS sg13g2_dlhq_1
XL4_11 Q4_11 D11 G4 VDD VSS sg13g2_dlhq_1
XL4_12 Q4_12 D12 G4 VDD VSS sg13g2_dlhq_1
XL4_13 Q4_13 D13 G4 VDD VSS sg13g2_dlhq_1
XL4_14 Q4_14 D14 G4 VDD VSS sg13g2_dlhq_1
XL4_15 Q4_15 D15 G4 VDD VSS sg13g2_dlhq_1
XL5_0 Q5_0 D0 G5 VDD VSS sg13g2_dlhq_1
XL5_1 Q5_1 D1 G5 VDD VSS sg13g2_dlhq_1
XL5_2 Q5_2 D2 G5 VDD VSS sg13g2_dlhq_1
XL5_3 Q5_3 D3 G5 VDD VSS sg13g2_dlhq_1
XL5_4 Q5_4 D4 G5 VDD VSS sg13g2_dlhq_1
XL5_5 Q5_5 D5 G5 VDD VSS sg13g2_dlhq_1
XL5_6 Q5_6 D6 G5 VDD VSS sg13g2_dlhq_1
XL5_7 Q5_7 D7 G5 VDD VSS sg13g2_dlhq_1
XL5_8 Q5_8 D8 G5 VDD VSS sg13g2_dlhq_1
XL5_9 Q5_9 D9 G5 VDD VSS sg13g2_dlhq_1
XL5_10 Q5_10 D10 G5 VDD VSS sg13g2_dlhq_1
XL5_11 Q5_11 D11 G5 VDD VSS sg13g2_dlhq_1
XL5_12 Q5_12 D12 G5 VDD VSS sg13g2_dlhq_1
XL5_13 Q5_13 D13 G5 VDD VSS sg13g2_dlhq_1
XL5_14 Q5_14 D14 G5 VDD VSS sg13g2_dlhq_1
XL5_15 Q5_15 D15 G5 VDD VSS sg13g2_dlhq_1
XL6_0 Q6_0 D0 G6 VDD VSS sg13g2_dlhq_1
XL6_1 Q6_1 D1 G6 VDD VSS sg13g2_dlhq_1
XL6_2 Q6_2 D2 G6 VDD VSS sg13g2_dlhq_1
XL6_3 Q6_3 D3 G6 VDD VSS sg13g2_dlhq_1
XL6_4 Q6_4 D4 G6 VDD VSS sg13g2_dlhq_1
XL6_5 Q6_5 D5 G6 VDD VSS sg13g2_dlhq_1
XL6_6 Q6_6 D6 G6 VDD VSS sg13g2_dlhq_1
XL6_7 Q6_7 D7 G6 VDD VSS sg13g2_dlhq_1
XL6_8 Q6_8 D8 G6 VDD VSS sg13g2_dlhq_1
XL6_9 Q6_9 D9 G6 VDD VSS sg13g2_dlhq_1
XL6_10 Q6_10 D10 G6 VDD VSS sg13g2_dlhq_1
XL6_11 Q6_11 D11 G6 VDD VSS sg13g2_dlhq_1
XL6_12 Q6_12 D12 G6 VDD VSS sg13g2_dlhq_1
XL6_13 Q6_13 D13 G6 VDD VSS sg13g2_dlhq_1
XL6_14 Q6_14 D14 G6 VDD VSS sg13g2_dlhq_1
XL6_15 Q6_15 D15 G6 VDD VSS sg13g2_dlhq_1
XL7_0 Q7_0 D0 G7 VDD VSS sg13g2_dlhq_1
XL7_1 Q7_1 D1 G7 VDD VSS sg13g2_dlhq_1
XL7_2 Q7_2 D2 G7 VDD VSS sg13g2_dlhq_1
XL7_3 Q7_3 D3 G7 VDD VSS sg13g2_dlhq_1
XL7_4 Q7_4 D4 G7 VDD VSS sg13g2_dlhq_1
XL7_5 Q7_5 D5 G7 VDD VSS sg13g2_dlhq_1
XL7_6 Q7_6 D6 G7 VDD VSS sg13g2_dlhq_1
XL7_7 Q7_7 D7 G7 VDD VSS sg13g2_dlhq_1
XL7_8 Q7_8 D8 G7 VDD VSS sg13g2_dlhq_1
XL7_9 Q7_9 D9 G7 VDD VSS sg13g2_dlhq_1
XL7_10 Q7_10 D10 G7 VDD VSS sg13g2_dlhq_1
XL7_11 Q7_11 D11 G7 VDD VSS sg13g2_dlhq_1
XL7_12 Q7_12 D12 G7 VDD VSS sg13g2_dlhq_1
XL7_13 Q7_13 D13 G7 VDD VSS sg13g2_dlhq_1
XL7_14 Q7_14 D14 G7 VDD VSS sg13g2_dlhq_1
XL7_15 Q7_15 D15 G7 VDD VSS sg13g2_dlhq_1
XL8_0 Q8_0 D0 G8 VDD VSS sg13g2_dlhq_1
XL8_1 Q8_1 D1 G8 VDD VSS sg13g2_dlhq_1
XL8_2 Q8_2 D2 G8 VDD VSS sg13g2_dlhq_1
XL8_3 Q8_3 D3 G8 VDD VSS sg13g2_dlhq_1
XL8_4 Q8_4 D4 G8 VDD VSS sg13g2_dlhq_1
XL8_5 Q8_5 D5 G8 VDD VSS sg13g2_dlhq_1
XL8_6 Q8_6 D6 G8 VDD VSS sg13g2_dlhq_1
XL8_7 Q8_7 D7 G8 VDD VSS sg13g2_dlhq_1
XL8_8 Q8_8 D8 G8 VDD VSS sg13g2_dlhq_1
XL8_9 Q8_9 D9 G8 VDD VSS sg13g2_dlhq_1
XL8_10 Q8_10 D10 G8 VDD VSS sg13g2_dlhq_1
XL8_11 Q8_11 D11 G8 VDD VSS sg13g2_dlhq_1
XL8_12 Q8_12 D12 G8 VDD VSS sg13g2_dlhq_1
XL8_13 Q8_13 D13 G8 VDD VSS sg13g2_dlhq_1
XL8_14 Q8_14 D14 G8 VDD VSS sg13g2_dlhq_1
XL8_15 Q8_15 D15 G8 VDD VSS sg13g2_dlhq_1
XL9_0 Q9_0 D0 G9 VDD VSS sg13g2_dlhq_1
XL9_1 Q9_1 D1 G9 VDD VSS sg13g2_dlhq_1
XL9_2 Q9_2 D2 G9 VDD VSS sg13g2_dlhq_1
XL9_3 Q9_3 D3 G9 VDD VSS sg13g2_dlhq_1
XL9_4 Q9_4 D4 G9 VDD VSS sg13g2_dlhq_1
XL9_5 Q9_5 D5 G9 VDD VSS sg13g2_dlhq_1
XL9_6 Q9_6 D6 G9 VDD VSS sg13g2_dlhq_1
XL9_7 Q9_7 D7 G9 VDD VSS sg13g2_dlhq_1
XL9_8 Q9_8 D8 G9 VDD VSS sg13g2_dlhq_1
XL9_9 Q9_9 D9 G9 VDD VSS sg13g2_dlhq_1
XL9_10 Q9_10 D10 G9 VDD VSS sg13g2_dlhq_1
XL9_11 Q9_11 D11 G9 VDD VSS sg13g2_dlhq_1
XL9_12 Q9_12 D12 G9 VDD VSS sg13g2_dlhq_1
XL9_13 Q9_13 D13 G9 VDD VSS sg13g2_dlhq_1
XL9_14 Q9_14 D14 G9 VDD VSS sg13g2_dlhq_1
XL9_15 Q9_15 D15 G9 VDD VSS sg13g2_dlhq_1
XL10_0 Q10_0 D0 G10 VDD VSS sg13g2_dlhq_1
XL10_1 Q10_1 D1 G10 VDD VSS sg13g2_dlhq_1
XL10_2 Q10_2 D2 G10 VDD VSS sg13g2_dlhq_1
XL10_3 Q10_3 D3 G10 VDD VSS sg13g2_dlhq_1
XL10_4 Q10_4 D4 G10 VDD VSS sg13g2_dlhq_1
XL10_5 Q10_5 D5 G10 VDD VSS sg13g2_dlhq_1
XL10_6 Q10_6 D6 G10 VDD VSS sg13g2_dlhq_1
XL10_7 Q10_7 D7 G10 VDD VSS sg13g2_dlhq_1
XL10_8 Q10_8 D8 G10 VDD VSS sg13g2_dlhq_1
XL10_9 Q10_9 D9 G10 VDD VSS sg13g2_dlhq_1
XL10_10 Q10_10 D10 G10 VDD VSS sg13g2_dlhq_1
XL10_11 Q10_11 D11 G10 VDD VSS sg13g2_dlhq_1
XL10_12 Q10_12 D12 G10 VDD VSS sg13g2_dlhq_1
XL10_13 Q10_13 D13 G10 VDD VSS sg13g2_dlhq_1
XL10_14 Q10_14 D14 G10 VDD VSS sg13g2_dlhq_1
XL10_15 Q10_15 D15 G10 VDD VSS sg13g2_dlhq_1
XL11_0 Q11_0 D0 G11 VDD VSS sg13g2_dlhq_1
XL11_1 Q11_1 D1 G11 VDD VSS sg13g2_dlhq_1
XL11_2 Q11_2 D2 G11 VDD VSS sg13g2_dlhq_1
XL11_3 Q11_3 D3 G11 VDD VSS sg13g2_dlhq_1
XL11_4 Q11_4 D4 G11 VDD VSS sg13g2_dlhq_1
XL11_5 Q11_5 D5 G11 VDD VSS sg13g2_dlhq_1
XL11_6 Q11_6 D6 G11 VDD VSS sg13g2_dlhq_1
XL11_7 Q11_7 D7 G11 VDD VSS sg13g2_dlhq_1
XL11_8 Q11_8 D8 G11 VDD VSS sg13g2_dlhq_1
XL11_9 Q11_9 D9 G11 VDD VSS sg13g2_dlhq_1
XL11_10 Q11_10 D10 G11 VDD VSS sg13g2_dlhq_1
XL11_11 Q11_11 D11 G11 VDD VSS sg13g2_dlhq_1
XL11_12 Q11_12 D12 G11 VDD VSS sg13g2_dlhq_1
XL11_13 Q11_13 D13 G11 VDD VSS sg13g2_dlhq_1
XL11_14 Q11_14 D14 G11 VDD VSS sg13g2_dlhq_1
XL11_15 Q11_15 D15 G11 VDD VSS sg13g2_dlhq_1
XL12_0 Q12_0 D0 G12 VDD VSS sg13g2_dlhq_1
XL12_1 Q12_1 D1 G12 VDD VSS sg13g2_dlhq_1
XL12_2 Q12_2 D2 G12 VDD VSS sg13g2_dlhq_1
XL12_3 Q12_3 D3 G12 VDD VSS sg13g2_dlhq_1
XL12_4 Q12_4 D4 G12 VDD VSS sg13g2_dlhq_1
XL12_5 Q12_5 D5 G12 VDD VSS sg13g2_dlhq_1
XL12_6 Q12_6 D6 G12 VDD VSS sg13g2_dlhq_1
XL12_7 Q12_7 D7 G12 VDD VSS sg13g2_dlhq_1
XL12_8 Q12_8 D8 G12 VDD VSS sg13g2_dlhq_1
XL12_9 Q12_9 D9 G12 VDD VSS sg13g2_dlhq_1
XL12_10 Q12_10 D10 G12 VDD VSS sg13g2_dlhq_1
XL12_11 Q12_11 D11 G12 VDD VSS sg13g2_dlhq_1
XL12_12 Q12_12 D12 G12 VDD VSS sg13g2_dlhq_1
XL12_13 Q12_13 D13 G12 VDD VSS sg13g2_dlhq_1
XL12_14 Q12_14 D14 G12 VDD VSS sg13g2_dlhq_1
XL12_15 Q12_15 D15 G12 VDD VSS sg13g2_dlhq_1
XL13_0 Q13_0 D0 G13 VDD VSS sg13g2_dlhq_1
XL13_1 Q13_1 D1 G13 VDD VSS sg13g2_dlhq_1
XL13_2 Q13_2 D2 G13 VDD VSS sg13g2_dlhq_1
XL13_3 Q13_3 D3 G13 VDD VSS sg13g2_dlhq_1
XL13_4 Q13_4 D4 G13 VDD VSS sg13g2_dlhq_1
XL13_5 Q13_5 D5 G13 VDD VSS sg13g2_dlhq_1
XL13_6 Q13_6 D6 G13 VDD VSS sg13g2_dlhq_1
XL13_7 Q13_7 D7 G13 VDD VSS sg13g2_dlhq_1
XL13_8 Q13_8 D8 G13 VDD VSS sg13g2_dlhq_1
XL13_9 Q13_9 D9 G13 VDD VSS sg13g2_dlhq_1
XL13_10 Q13_10 D10 G13 VDD VSS sg13g2_dlhq_1
XL13_11 Q13_11 D11 G13 VDD VSS sg13g2_dlhq_1
XL13_12 Q13_12 D12 G13 VDD VSS sg13g2_dlhq_1
XL13_13 Q13_13 D13 G13 VDD VSS sg13g2_dlhq_1
XL13_14 Q13_14 D14 G13 VDD VSS sg13g2_dlhq_1
XL13_15 Q13_15 D15 G13 VDD VSS sg13g2_dlhq_1
XL14_0 Q14_0 D0 G14 VDD VSS sg13g2_dlhq_1
XL14_1 Q14_1 D1 G14 VDD VSS sg13g2_dlhq_1
XL14_2 Q14_2 D2 G14 VDD VSS sg13g2_dlhq_1
XL14_3 Q14_3 D3 G14 VDD VSS sg13g2_dlhq_1
XL14_4 Q14_4 D4 G14 VDD VSS sg13g2_dlhq_1
XL14_5 Q14_5 D5 G14 VDD VSS sg13g2_dlhq_1
XL14_6 Q14_6 D6 G14 VDD VSS sg13g2_dlhq_1
XL14_7 Q14_7 D7 G14 VDD VSS sg13g2_dlhq_1
XL14_8 Q14_8 D8 G14 VDD VSS sg13g2_dlhq_1
XL14_9 Q14_9 D9 G14 VDD VSS sg13g2_dlhq_1
XL14_10 Q14_10 D10 G14 VDD VSS sg13g2_dlhq_1
XL14_11 Q14_11 D11 G14 VDD VSS sg13g2_dlhq_1
XL14_12 Q14_12 D12 G14 VDD VSS sg13g2_dlhq_1
XL14_13 Q14_13 D13 G14 VDD VSS sg13g2_dlhq_1
XL14_14 Q14_14 D14 G14 VDD VSS sg13g2_dlhq_1
XL14_15 Q14_15 D15 G14 VDD VSS sg13g2_dlhq_1
XL15_0 Q15_0 D0 G15 VDD VSS sg13g2_dlhq_1
XL15_1 Q15_1 D1 G15 VDD VSS sg13g2_dlhq_1
XL15_2 Q15_2 D2 G15 VDD VSS sg13g2_dlhq_1
XL15_3 Q15_3 D3 G15 VDD VSS sg13g2_dlhq_1
XL15_4 Q15_4 D4 G15 VDD VSS sg13g2_dlhq_1
XL15_5 Q15_5 D5 G15 VDD VSS sg13g2_dlhq_1
XL15_6 Q15_6 D6 G15 VDD VSS sg13g2_dlhq_1
XL15_7 Q15_7 D7 G15 VDD VSS sg13g2_dlhq_1
XL15_8 Q15_8 D8 G15 VDD VSS sg13g2_dlhq_1
XL15_9 Q15_9 D9 G15 VDD VSS sg13g2_dlhq_1
XL15_10 Q15_10 D10 G15 VDD VSS sg13g2_dlhq_1
XL15_11 Q15_11 D11 G15 VDD VSS sg13g2_dlhq_1
XL15_12 Q15_12 D12 G15 VDD VSS sg13g2_dlhq_1
XL15_13 Q15_13 D13 G15 VDD VSS sg13g2_dlhq_1
XL15_14 Q15_14 D14 G15 VDD VSS sg13g2_dlhq_1
XL15_15 Q15_15 D15 G15 VDD VSS sg13g2_dlhq_1

.ic v(xl0_0.qint)=0 v(xl0_0.qint_b)={vdd} v(xl0_1.qint)={vdd} v(xl0_1.qint_b)=0 v(xl0_2.qint)=0 v(xl0_2.qint_b)={vdd} v(xl0_3.qint)={vdd} v(xl0_3.qint_b)=0
.ic v(xl0_4.qint)=0 v(xl0_4.qint_b)={vdd} v(xl0_5.qint)={vdd} v(xl0_5.qint_b)=0 v(xl0_6.qint)=0 v(xl0_6.qint_b)={vdd} v(xl0_7.qint)={vdd} v(xl0_7.qint_b)=0
.ic v(xl0_8.qint)=0 v(xl0_8.qint_b)={vdd} v(xl0_9.qint)={vdd} v(xl0_9.qint_b)=0 v(xl0_10.qint)=0 v(xl0_10.qint_b)={vdd} v(xl0_11.qint)={vdd} v(xl0_11.qint_b)=0
.ic v(xl0_12.qint)=0 v(xl0_12.qint_b)={vdd} v(xl0_13.qint)={vdd} v(xl0_13.qint_b)=0 v(xl0_14.qint)=0 v(xl0_14.qint_b)={vdd} v(xl0_15.qint)={vdd} v(xl0_15.qint_b)=0
.ic v(xl1_0.qint)={vdd} v(xl1_0.qint_b)=0 v(xl1_1.qint)=0 v(xl1_1.qint_b)={vdd} v(xl1_2.qint)={vdd} v(xl1_2.qint_b)=0 v(xl1_3.qint)=0 v(xl1_3.qint_b)={vdd}
.ic v(xl1_4.qint)={vdd} v(xl1_4.qint_b)=0 v(xl1_5.qint)=0 v(xl1_5.qint_b)={vdd} v(xl1_6.qint)={vdd} v(xl1_6.qint_b)=0 v(xl1_7.qint)=0 v(xl1_7.qint_b)={vdd}
.ic v(xl1_8.qint)={vdd} v(xl1_8.qint_b)=0 v(xl1_9.qint)=0 v(xl1_9.qint_b)={vdd} v(xl1_10.qint)={vdd} v(xl1_10.qint_b)=0 v(xl1_11.qint)=0 v(xl1_11.qint_b)={vdd}
.ic v(xl1_12.qint)={vdd} v(xl1_12.qint_b)=0 v(xl1_13.qint)=0 v(xl1_13.qint_b)={vdd} v(xl1_14.qint)={vdd} v(xl1_14.qint_b)=0 v(xl1_15.qint)=0 v(xl1_15.qint_b)={vdd}
.ic v(xl2_0.qint)=0 v(xl2_0.qint_b)={vdd} v(xl2_1.qint)={vdd} v(xl2_1.qint_b)=0 v(xl2_2.qint)=0 v(xl2_2.qint_b)={vdd} v(xl2_3.qint)={vdd} v(xl2_3.qint_b)=0
.ic v(xl2_4.qint)=0 v(xl2_4.qint_b)={vdd} v(xl2_5.qint)={vdd} v(xl2_5.qint_b)=0 v(xl2_6.qint)=0 v(xl2_6.qint_b)={vdd} v(xl2_7.qint)={vdd} v(xl2_7.qint_b)=0
.ic v(xl2_8.qint)=0 v(xl2_8.qint_b)={vdd} v(xl2_9.qint)={vdd} v(xl2_9.qint_b)=0 v(xl2_10.qint)=0 v(xl2_10.qint_b)={vdd} v(xl2_11.qint)={vdd} v(xl2_11.qint_b)=0
.ic v(xl2_12.qint)=0 v(xl2_12.qint_b)={vdd} v(xl2_13.qint)={vdd} v(xl2_13.qint_b)=0 v(xl2_14.qint)=0 v(xl2_14.qint_b)={vdd} v(xl2_15.qint)={vdd} v(xl2_15.qint_b)=0
.ic v(xl3_0.qint)={vdd} v(xl3_0.qint_b)=0 v(xl3_1.qint)=0 v(xl3_1.qint_b)={vdd} v(xl3_2.qint)={vdd} v(xl3_2.qint_b)=0 v(xl3_3.qint)=0 v(xl3_3.qint_b)={vdd}
.ic v(xl3_4.qint)={vdd} v(xl3_4.qint_b)=0 v(xl3_5.qint)=0 v(xl3_5.qint_b)={vdd} v(xl3_6.qint)={vdd} v(xl3_6.qint_b)=0 v(xl3_7.qint)=0 v(xl3_7.qint_b)={vdd}
.ic v(xl3_8.qint)={vdd} v(xl3_8.qint_b)=0 v(xl3_9.qint)=0 v(xl3_9.qint_b)={vdd} v(xl3_10.qint)={vdd} v(xl3_10.qint_b)=0 v(xl3_11.qint)=0 v(xl3_11.qint_b)={vdd}
.ic v(xl3_12.qint)={vdd} v(xl3_12.qint_b)=0 v(xl3_13.qint)=0 v(xl3_13.qint_b)={vdd} v(xl3_14.qint)={vdd} v(xl3_14.qint_b)=0 v(xl3_15.qint)=0 v(xl3_15.qint_b)={vdd}
.ic v(xl4_0.qint)=0 v(xl4_0.qint_b)={vdd} v(xl4_1.qint)={vdd} v(xl4_1.qint_b)=0 v(xl4_2.qint)=0 v(xl4_2.qint_b)={vdd} v(xl4_3.qint)={vdd} v(xl4_3.qint_b)=0
.ic v(xl4_4.qint)=0 v(xl4_4.qint_b)={vdd} v(xl4_5.qint)={vdd} v(xl4_5.qint_b)=0 v(xl4_6.qint)=0 v(xl4_6.qint_b)={vdd} v(xl4_7.qint)={vdd} v(xl4_7.qint_b)=0
.ic v(xl4_8.qint)=0 v(xl4_8.qint_b)={vdd} v(xl4_9.qint)={vdd} v(xl4_9.qint_b)=0 v(xl4_10.qint)=0 v(xl4_10.qint_b)={vdd} v(xl4_11.qint)={vdd} v(xl4_11.qint_b)=0
.ic v(xl4_12.qint)=0 v(xl4_12.qint_b)={vdd} v(xl4_13.qint)={vdd} v(xl4_13.qint_b)=0 v(xl4_14.qint)=0 v(xl4_14.qint_b)={vdd} v(xl4_15.qint)={vdd} v(xl4_15.qint_b)=0
.ic v(xl5_0.qint)={vdd} v(xl5_0.qint_b)=0 v(xl5_1.qint)=0 v(xl5_1.qint_b)={vdd} v(xl5_2.qint)={vdd} v(xl5_2.qint_b)=0 v(xl5_3.qint)=0 v(xl5_3.qint_b)={vdd}
.ic v(xl5_4.qint)={vdd} v(xl5_4.qint_b)=0 v(xl5_5.qint)=0 v(xl5_5.qint_b)={vdd} v(xl5_6.qint)={vdd} v(xl5_6.qint_b)=0 v(xl5_7.qint)=0 v(xl5_7.qint_b)={vdd}
.ic v(xl5_8.qint)={vdd} v(xl5_8.qint_b)=0 v(xl5_9.qint)=0 v(xl5_9.qint_b)={vdd} v(xl5_10.qint)={vdd} v(xl5_10.qint_b)=0 v(xl5_11.qint)=0 v(xl5_11.qint_b)={vdd}
.ic v(xl5_12.qint)={vdd} v(xl5_12.qint_b)=0 v(xl5_13.qint)=0 v(xl5_13.qint_b)={vdd} v(xl5_14.qint)={vdd} v(xl5_14.qint_b)=0 v(xl5_15.qint)=0 v(xl5_15.qint_b)={vdd}
.ic v(xl6_0.qint)=0 v(xl6_0.qint_b)={vdd} v(xl6_1.qint)={vdd} v(xl6_1.qint_b)=0 v(xl6_2.qint)=0 v(xl6_2.qint_b)={vdd} v(xl6_3.qint)={vdd} v(xl6_3.qint_b)=0
.ic v(xl6_4.qint)=0 v(xl6_4.qint_b)={vdd} v(xl6_5.qint)={vdd} v(xl6_5.qint_b)=0 v(xl6_6.qint)=0 v(xl6_6.qint_b)={vdd} v(xl6_7.qint)={vdd} v(xl6_7.qint_b)=0
.ic v(xl6_8.qint)=0 v(xl6_8.qint_b)={vdd} v(xl6_9.qint)={vdd} v(xl6_9.qint_b)=0 v(xl6_10.qint)=0 v(xl6_10.qint_b)={vdd} v(xl6_11.qint)={vdd} v(xl6_11.qint_b)=0
.ic v(xl6_12.qint)=0 v(xl6_12.qint_b)={vdd} v(xl6_13.qint)={vdd} v(xl6_13.qint_b)=0 v(xl6_14.qint)=0 v(xl6_14.qint_b)={vdd} v(xl6_15.qint)={vdd} v(xl6_15.qint_b)=0
.ic v(xl7_0.qint)={vdd} v(xl7_0.qint_b)=0 v(xl7_1.qint)=0 v(xl7_1.qint_b)={vdd} v(xl7_2.qint)={vdd} v(xl7_2.qint_b)=0 v(xl7_3.qint)=0 v(xl7_3.qint_b)={vdd}
.ic v(xl7_4.qint)={vdd} v(xl7_4.qint_b)=0 v(xl7_5.qint)=0 v(xl7_5.qint_b)={vdd} v(xl7_6.qint)={vdd} v(xl7_6.qint_b)=0 v(xl7_7.qint)=0 v(xl7_7.qint_b)={vdd}
.ic v(xl7_8.qint)={vdd} v(xl7_8.qint_b)=0 v(xl7_9.qint)=0 v(xl7_9.qint_b)={vdd} v(xl7_10.qint)={vdd} v(xl7_10.qint_b)=0 v(xl7_11.qint)=0 v(xl7_11.qint_b)={vdd}
.ic v(xl7_12.qint)={vdd} v(xl7_12.qint_b)=0 v(xl7_13.qint)=0 v(xl7_13.qint_b)={vdd} v(xl7_14.qint)={vdd} v(xl7_14.qint_b)=0 v(xl7_15.qint)=0 v(xl7_15.qint_b)={vdd}
.ic v(xl8_0.qint)=0 v(xl8_0.qint_b)={vdd} v(xl8_1.qint)={vdd} v(xl8_1.qint_b)=0 v(xl8_2.qint)=0 v(xl8_2.qint_b)={vdd} v(xl8_3.qint)={vdd} v(xl8_3.qint_b)=0
.ic v(xl8_4.qint)=0 v(xl8_4.qint_b)={vdd} v(xl8_5.qint)={vdd} v(xl8_5.qint_b)=0 v(xl8_6.qint)=0 v(xl8_6.qint_b)={vdd} v(xl8_7.qint)={vdd} v(xl8_7.qint_b)=0
.ic v(xl8_8.qint)=0 v(xl8_8.qint_b)={vdd} v(xl8_9.qint)={vdd} v(xl8_9.qint_b)=0 v(xl8_10.qint)=0 v(xl8_10.qint_b)={vdd} v(xl8_11.qint)={vdd} v(xl8_11.qint_b)=0
.ic v(xl8_12.qint)=0 v(xl8_12.qint_b)={vdd} v(xl8_13.qint)={vdd} v(xl8_13.qint_b)=0 v(xl8_14.qint)=0 v(xl8_14.qint_b)={vdd} v(xl8_15.qint)={vdd} v(xl8_15.qint_b)=0
.ic v(xl9_0.qint)={vdd} v(xl9_0.qint_b)=0 v(xl9_1.qint)=0 v(xl9_1.qint_b)={vdd} v(xl9_2.qint)={vdd} v(xl9_2.qint_b)=0 v(xl9_3.qint)=0 v(xl9_3.qint_b)={vdd}
.ic v(xl9_4.qint)={vdd} v(xl9_4.qint_b)=0 v(xl9_5.qint)=0 v(xl9_5.qint_b)={vdd} v(xl9_6.qint)={vdd} v(xl9_6.qint_b)=0 v(xl9_7.qint)=0 v(xl9_7.qint_b)={vdd}
.ic v(xl9_8.qint)={vdd} v(xl9_8.qint_b)=0 v(xl9_9.qint)=0 v(xl9_9.qint_b)={vdd} v(xl9_10.qint)={vdd} v(xl9_10.qint_b)=0 v(xl9_11.qint)=0 v(xl9_11.qint_b)={vdd}
.ic v(xl9_12.qint)={vdd} v(xl9_12.qint_b)=0 v(xl9_13.qint)=0 v(xl9_13.qint_b)={vdd} v(xl9_14.qint)={vdd} v(xl9_14.qint_b)=0 v(xl9_15.qint)=0 v(xl9_15.qint_b)={vdd}
.ic v(xl10_0.qint)=0 v(xl10_0.qint_b)={vdd} v(xl10_1.qint)={vdd} v(xl10_1.qint_b)=0 v(xl10_2.qint)=0 v(xl10_2.qint_b)={vdd} v(xl10_3.qint)={vdd} v(xl10_3.qint_b)=0
.ic v(xl10_4.qint)=0 v(xl10_4.qint_b)={vdd} v(xl10_5.qint)={vdd} v(xl10_5.qint_b)=0 v(xl10_6.qint)=0 v(xl10_6.qint_b)={vdd} v(xl10_7.qint)={vdd} v(xl10_7.qint_b)=0
.ic v(xl10_8.qint)=0 v(xl10_8.qint_b)={vdd} v(xl10_9.qint)={vdd} v(xl10_9.qint_b)=0 v(xl10_10.qint)=0 v(xl10_10.qint_b)={vdd} v(xl10_11.qint)={vdd} v(xl10_11.qint_b)=0
.ic v(xl10_12.qint)=0 v(xl10_12.qint_b)={vdd} v(xl10_13.qint)={vdd} v(xl10_13.qint_b)=0 v(xl10_14.qint)=0 v(xl10_14.qint_b)={vdd} v(xl10_15.qint)={vdd} v(xl10_15.qint_b)=0
.ic v(xl11_0.qint)={vdd} v(xl11_0.qint_b)=0 v(xl11_1.qint)=0 v(xl11_1.qint_b)={vdd} v(xl11_2.qint)={vdd} v(xl11_2.qint_b)=0 v(xl11_3.qint)=0 v(xl11_3.qint_b)={vdd}
.ic v(xl11_4.qint)={vdd} v(xl11_4.qint_b)=0 v(xl11_5.qint)=0 v(xl11_5.qint_b)={vdd} v(xl11_6.qint)={vdd} v(xl11_6.qint_b)=0 v(xl11_7.qint)=0 v(xl11_7.qint_b)={vdd}
.ic v(xl11_8.qint)={vdd} v(xl11_8.qint_b)=0 v(xl11_9.qint)=0 v(xl11_9.qint_b)={vdd} v(xl11_10.qint)={vdd} v(xl11_10.qint_b)=0 v(xl11_11.qint)=0 v(xl11_11.qint_b)={vdd}
.ic v(xl11_12.qint)={vdd} v(xl11_12.qint_b)=0 v(xl11_13.qint)=0 v(xl11_13.qint_b)={vdd} v(xl11_14.qint)={vdd} v(xl11_14.qint_b)=0 v(xl11_15.qint)=0 v(xl11_15.qint_b)={vdd}
.ic v(xl12_0.qint)=0 v(xl12_0.qint_b)={vdd} v(xl12_1.qint)={vdd} v(xl12_1.qint_b)=0 v(xl12_2.qint)=0 v(xl12_2.qint_b)={vdd} v(xl12_3.qint)={vdd} v(xl12_3.qint_b)=0
.ic v(xl12_4.qint)=0 v(xl12_4.qint_b)={vdd} v(xl12_5.qint)={vdd} v(xl12_5.qint_b)=0 v(xl12_6.qint)=0 v(xl12_6.qint_b)={vdd} v(xl12_7.qint)={vdd} v(xl12_7.qint_b)=0
.ic v(xl12_8.qint)=0 v(xl12_8.qint_b)={vdd} v(xl12_9.qint)={vdd} v(xl12_9.qint_b)=0 v(xl12_10.qint)=0 v(xl12_10.qint_b)={vdd} v(xl12_11.qint)={vdd} v(xl12_11.qint_b)=0
.ic v(xl12_12.qint)=0 v(xl12_12.qint_b)={vdd} v(xl12_13.qint)={vdd} v(xl12_13.qint_b)=0 v(xl12_14.qint)=0 v(xl12_14.qint_b)={vdd} v(xl12_15.qint)={vdd} v(xl12_15.qint_b)=0
.ic v(xl13_0.qint)={vdd} v(xl13_0.qint_b)=0 v(xl13_1.qint)=0 v(xl13_1.qint_b)={vdd} v(xl13_2.qint)={vdd} v(xl13_2.qint_b)=0 v(xl13_3.qint)=0 v(xl13_3.qint_b)={vdd}
.ic v(xl13_4.qint)={vdd} v(xl13_4.qint_b)=0 v(xl13_5.qint)=0 v(xl13_5.qint_b)={vdd} v(xl13_6.qint)={vdd} v(xl13_6.qint_b)=0 v(xl13_7.qint)=0 v(xl13_7.qint_b)={vdd}
.ic v(xl13_8.qint)={vdd} v(xl13_8.qint_b)=0 v(xl13_9.qint)=0 v(xl13_9.qint_b)={vdd} v(xl13_10.qint)={vdd} v(xl13_10.qint_b)=0 v(xl13_11.qint)=0 v(xl13_11.qint_b)={vdd}
.ic v(xl13_12.qint)={vdd} v(xl13_12.qint_b)=0 v(xl13_13.qint)=0 v(xl13_13.qint_b)={vdd} v(xl13_14.qint)={vdd} v(xl13_14.qint_b)=0 v(xl13_15.qint)=0 v(xl13_15.qint_b)={vdd}
.ic v(xl14_0.qint)=0 v(xl14_0.qint_b)={vdd} v(xl14_1.qint)={vdd} v(xl14_1.qint_b)=0 v(xl14_2.qint)=0 v(xl14_2.qint_b)={vdd} v(xl14_3.qint)={vdd} v(xl14_3.qint_b)=0
.ic v(xl14_4.qint)=0 v(xl14_4.qint_b)={vdd} v(xl14_5.qint)={vdd} v(xl14_5.qint_b)=0 v(xl14_6.qint)=0 v(xl14_6.qint_b)={vdd} v(xl14_7.qint)={vdd} v(xl14_7.qint_b)=0
.ic v(xl14_8.qint)=0 v(xl14_8.qint_b)={vdd} v(xl14_9.qint)={vdd} v(xl14_9.qint_b)=0 v(xl14_10.qint)=0 v(xl14_10.qint_b)={vdd} v(xl14_11.qint)={vdd} v(xl14_11.qint_b)=0
.ic v(xl14_12.qint)=0 v(xl14_12.qint_b)={vdd} v(xl14_13.qint)={vdd} v(xl14_13.qint_b)=0 v(xl14_14.qint)=0 v(xl14_14.qint_b)={vdd} v(xl14_15.qint)={vdd} v(xl14_15.qint_b)=0
.ic v(xl15_0.qint)={vdd} v(xl15_0.qint_b)=0 v(xl15_1.qint)=0 v(xl15_1.qint_b)={vdd} v(xl15_2.qint)={vdd} v(xl15_2.qint_b)=0 v(xl15_3.qint)=0 v(xl15_3.qint_b)={vdd}
.ic v(xl15_4.qint)={vdd} v(xl15_4.qint_b)=0 v(xl15_5.qint)=0 v(xl15_5.qint_b)={vdd} v(xl15_6.qint)={vdd} v(xl15_6.qint_b)=0 v(xl15_7.qint)=0 v(xl15_7.qint_b)={vdd}
.ic v(xl15_8.qint)={vdd} v(xl15_8.qint_b)=0 v(xl15_9.qint)=0 v(xl15_9.qint_b)={vdd} v(xl15_10.qint)={vdd} v(xl15_10.qint_b)=0 v(xl15_11.qint)=0 v(xl15_11.qint_b)={vdd}
.ic v(xl15_12.qint)={vdd} v(xl15_12.qint_b)=0 v(xl15_13.qint)=0 v(xl15_13.qint_b)={vdd} v(xl15_14.qint)={vdd} v(xl15_14.qint_b)=0 v(xl15_15.qint)=0 v(xl15_15.qint_b)={vdd}

* an operating point from nodesets loses half the states in gmin stepping, and a start with uic leaves
* tens of uA flowing at 10 ns: the transient starts from the operating point with the stored states
* held (.ic without uic), and the bank's current is read at its end
.control
tran 10p 10n
let last = length(time) - 1
let held = 0
if v(q0_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q0_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q0_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q1_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q1_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q2_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q2_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q3_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q3_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q4_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q4_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q5_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q5_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q6_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q6_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q7_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q7_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q8_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q8_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q9_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q9_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q10_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q10_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q11_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q11_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q12_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q12_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q13_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q13_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_0)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_1)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_2)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_3)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_4)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_5)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_6)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_7)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_8)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_9)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_10)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_11)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_12)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_13)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q14_14)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q14_15)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_0)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_1)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_2)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_3)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_4)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_5)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_6)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_7)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_8)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_9)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_10)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_11)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_12)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_13)[last] < v(VDD)[last]/2
  let held = held + 1
end
if v(q15_14)[last] > v(VDD)[last]/2
  let held = held + 1
end
if v(q15_15)[last] < v(VDD)[last]/2
  let held = held + 1
end
echo "bits_held = $&held"
let bank = -i(VDD)[last]*1e9
let per_bit = -i(VDD)[last]/256*1e12
if held = 256
  echo "i_bank_na = $&bank"
  echo "i_bit_pa = $&per_bit"
end
.endc

.end
