X03 net00 GAIN0 VDD VSS sg13g2_inv_1
X04 T0 net00 HPSEL VDD VSS sg13g2_nand2_1
X05 HI HPSEL VDD VSS sg13g2_buf_1
