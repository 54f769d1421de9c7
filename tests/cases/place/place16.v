// place16 -- a netlist of the library's cells for the placement test
// (tests/test_62_place.py): sixteen dpl_nand2_1 in a chain, X = I0 & I1 &
// ... & I16 on dual rails, every gate on one CLK. The taps are added by
// OpenROAD's tapcell; the power pins are left unconnected (placement does
// not read them).
module place16 (CLK, I0_T, I0_F, I1_T, I1_F, I2_T, I2_F, I3_T, I3_F, I4_T, I4_F, I5_T, I5_F, I6_T, I6_F, I7_T, I7_F, I8_T, I8_F, I9_T, I9_F, I10_T, I10_F, I11_T, I11_F, I12_T, I12_F, I13_T, I13_F, I14_T, I14_F, I15_T, I15_F, I16_T, I16_F, Y_T, Y_F);
  input  CLK;
  input  I0_T, I0_F, I1_T, I1_F, I2_T, I2_F, I3_T, I3_F, I4_T, I4_F, I5_T, I5_F, I6_T, I6_F, I7_T, I7_F, I8_T, I8_F, I9_T, I9_F, I10_T, I10_F, I11_T, I11_F, I12_T, I12_F, I13_T, I13_F, I14_T, I14_F, I15_T, I15_F, I16_T, I16_F;
  output Y_T, Y_F;
  wire   n0_T, n0_F, n1_T, n1_F, n2_T, n2_F, n3_T, n3_F, n4_T, n4_F, n5_T, n5_F, n6_T, n6_F, n7_T, n7_F, n8_T, n8_F, n9_T, n9_F, n10_T, n10_F, n11_T, n11_F, n12_T, n12_F, n13_T, n13_F, n14_T, n14_F;
  dpl_nand2_1 u0 (.A_T(I0_T), .A_F(I0_F), .B_T(I1_T), .B_F(I1_F), .CLK(CLK),
                   .X_T(n0_T), .X_F(n0_F));
  dpl_nand2_1 u1 (.A_T(n0_T), .A_F(n0_F), .B_T(I2_T), .B_F(I2_F), .CLK(CLK),
                   .X_T(n1_T), .X_F(n1_F));
  dpl_nand2_1 u2 (.A_T(n1_T), .A_F(n1_F), .B_T(I3_T), .B_F(I3_F), .CLK(CLK),
                   .X_T(n2_T), .X_F(n2_F));
  dpl_nand2_1 u3 (.A_T(n2_T), .A_F(n2_F), .B_T(I4_T), .B_F(I4_F), .CLK(CLK),
                   .X_T(n3_T), .X_F(n3_F));
  dpl_nand2_1 u4 (.A_T(n3_T), .A_F(n3_F), .B_T(I5_T), .B_F(I5_F), .CLK(CLK),
                   .X_T(n4_T), .X_F(n4_F));
  dpl_nand2_1 u5 (.A_T(n4_T), .A_F(n4_F), .B_T(I6_T), .B_F(I6_F), .CLK(CLK),
                   .X_T(n5_T), .X_F(n5_F));
  dpl_nand2_1 u6 (.A_T(n5_T), .A_F(n5_F), .B_T(I7_T), .B_F(I7_F), .CLK(CLK),
                   .X_T(n6_T), .X_F(n6_F));
  dpl_nand2_1 u7 (.A_T(n6_T), .A_F(n6_F), .B_T(I8_T), .B_F(I8_F), .CLK(CLK),
                   .X_T(n7_T), .X_F(n7_F));
  dpl_nand2_1 u8 (.A_T(n7_T), .A_F(n7_F), .B_T(I9_T), .B_F(I9_F), .CLK(CLK),
                   .X_T(n8_T), .X_F(n8_F));
  dpl_nand2_1 u9 (.A_T(n8_T), .A_F(n8_F), .B_T(I10_T), .B_F(I10_F), .CLK(CLK),
                   .X_T(n9_T), .X_F(n9_F));
  dpl_nand2_1 u10 (.A_T(n9_T), .A_F(n9_F), .B_T(I11_T), .B_F(I11_F), .CLK(CLK),
                   .X_T(n10_T), .X_F(n10_F));
  dpl_nand2_1 u11 (.A_T(n10_T), .A_F(n10_F), .B_T(I12_T), .B_F(I12_F), .CLK(CLK),
                   .X_T(n11_T), .X_F(n11_F));
  dpl_nand2_1 u12 (.A_T(n11_T), .A_F(n11_F), .B_T(I13_T), .B_F(I13_F), .CLK(CLK),
                   .X_T(n12_T), .X_F(n12_F));
  dpl_nand2_1 u13 (.A_T(n12_T), .A_F(n12_F), .B_T(I14_T), .B_F(I14_F), .CLK(CLK),
                   .X_T(n13_T), .X_F(n13_F));
  dpl_nand2_1 u14 (.A_T(n13_T), .A_F(n13_F), .B_T(I15_T), .B_F(I15_F), .CLK(CLK),
                   .X_T(n14_T), .X_F(n14_F));
  dpl_nand2_1 u15 (.A_T(n14_T), .A_F(n14_F), .B_T(I16_T), .B_F(I16_F), .CLK(CLK),
                   .X_T(Y_T), .X_F(Y_F));
endmodule
