// ============================================================================
// verilog/olive_fill_x1.v  One-site filler
// ============================================================================
// Written by python3 -m olive characterise (make lib); do not edit.
`timescale 1ns / 1ps
`celldefine
module olive_fill_x1 (VDD, VSS, VNW, VPW);
  input  VDD;
  input  VSS;
  input  VNW;
  input  VPW;
endmodule
`endcelldefine
