// divider -- behavioural model of the whole programmable divider
// N = 32 P + S = 512 .. 519 (P = 16): the 32/33 prescaler model
// (prescaler_3233.v) around the Lab 4 counters RTL
// (labs/lab4-divider/reference/counters.v, module divider_counters).
// Compile: iverilog -g2012 prescaler_3233.v divider.v counters.v
// The ILFD is not modelled: fin is the ILFD's RF input, the prescaler's mux
// edges fall on every 8th (or 9th) fin edge as the 8 phases do.
`timescale 1ns/1ps
module divider (
    input  wire       fin,   // RF input
    input  wire       rst,   // asynchronous reset, active high
    input  wire [2:0] s,     // swallow count S (sampled once per output period)
    output wire       fck,   // prescaler output (fin/32 or fin/33)
    output wire       mc,    // modulus control from the swallow counter
    output wire       out    // divider output, period 32*16 + S fin cycles
);
    prescaler_3233 u_pre (.fin(fin), .mc(mc), .rst(rst), .out(fck));
    divider_counters u_cnt (.clk(fck), .rst_n(~rst), .s(s), .mc(mc), .out(out));
endmodule
