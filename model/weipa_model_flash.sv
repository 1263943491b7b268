`timescale 1ns / 1ps
// 2-bit flash: three comparators on stage 6's residue at the falling CLK edge, thermometer out, cleared
// by PD.
module weipa_model_flash (
    input  logic       clk,
    input  logic       pd,
    input  real        x,
    input  real        vref,
    input  real        os_f0,
    input  real        os_f1,
    input  real        os_f2,
    output logic [2:0] flash
);
    always @(negedge clk or posedge pd) begin
        if (pd) flash = 3'b000;
        else    flash = {x > vref / 2.0 + os_f2, x > os_f1, x > -vref / 2.0 + os_f0};
    end
endmodule
