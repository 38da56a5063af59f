`timescale 1ns / 1ps

// d_cosim binds its nets to one input and one output vector, first net on the highest bit
module sar_ctrl_cosim (
  input  wire [2:0]  pins_in,   // CLK PD CMP
  output wire [20:0] pins_out   // LAT TRK PEN[5:0] NEN[5:0] D[5:0] DV
);

  wire       lat, trk, dv;
  wire [5:0] pen, nen, code;

  sar_ctrl ctrl (
    .CLK(pins_in[2]),
    .PD(pins_in[1]),
    .CMP(pins_in[0]),
    .LAT(lat),
    .TRK(trk),
    .PEN(pen),
    .NEN(nen),
    .D(code),
    .DV(dv)
  );

  assign pins_out = {lat, trk, pen, nen, code, dv};

endmodule
