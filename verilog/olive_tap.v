// ============================================================================
// verilog/olive_tap.v  Bias tap and isolation ring closure
// ============================================================================
// Written by python3 -m olive characterise (make lib); do not edit.
`timescale 1ns / 1ps
`celldefine
module olive_tap (VDD, VSS, VNW, VPW);
  input  VDD;
  input  VSS;
  input  VNW;
  input  VPW;
endmodule
`endcelldefine
