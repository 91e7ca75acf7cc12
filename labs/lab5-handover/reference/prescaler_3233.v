// prescaler_3233 -- behavioural model of the Lab 3 phase-switching 32/33
// prescaler (labs/lab3-prescaler/reference/prescaler.spice), cycle-accurate
// at the level of input (fin) rising edges.
//
// What the transistor circuit does, and how the model mirrors it:
//   mux output MX   rises once every 8 input periods (one ILFD output
//                   period); after a phase step the mux follows the lagging
//                   phase, so that MX period is 9 input periods long.
//                   Model: mx_len = 8 or 9, counted in fin rising edges.
//   divide-by-4     2-bit Johnson counter (q1, q2) on MX rising; out = q2.
//                   States 00 -> 10 -> 11 -> 01 -> 00: out rises entering 11.
//   enable          MCL = MC sampled on the falling edge of out (the flip-flop
//                   XFE clocked by Q2B rising, i.e. the MX edge 01 -> 00),
//                   16 input periods before the next rising edge of out.
//                   STEP = MCL & q1 & !q2 during the MX period of state 10;
//                   the pointer rotates at the MX edge that makes out rise,
//                   so the FIRST MX period of the new out period is 9 long:
//                   33 = 9 + 8 + 8 + 8, out high for 17 of them.
//   reset           rst high: q1 = q2 = 0, MCL = 0 (asynchronous, as RST).
// So MC present 16 fin cycles before out rising edge k decides the modulus
// of the out period that STARTS at edge k (the Lab 4 counters' contract).
// The absolute delay of the circuit (mux, converter, clk-to-q) is not
// modelled: out changes on the fin edge that ends the counted cycle.
`timescale 1ns/1ps
module prescaler_3233 (
    input  wire fin,   // RF input (the ILFD's input clock, fin = 8 x phase frequency)
    input  wire mc,    // modulus control: 1 -> the next out period is 33
    input  wire rst,   // asynchronous reset, active high
    output wire out    // fin/32 or fin/33 (fck, to the counters)
);
    reg [3:0] k;       // fin cycles into the current MX period
    reg [3:0] mx_len;  // length of the current MX period: 8, or 9 after a step
    reg       q1, q2;  // Johnson divide-by-4 on MX
    reg       mcl;     // MC latched on the falling edge of out

    wire mx_edge = (k == mx_len - 1);   // this fin edge is an MX rising edge

    always @(posedge fin or posedge rst) begin
        if (rst) begin
            k <= 0; mx_len <= 8; q1 <= 1'b0; q2 <= 1'b0; mcl <= 1'b0;
        end else if (mx_edge) begin
            k  <= 0;
            q1 <= ~q2;
            q2 <= q1;
            // 01 -> 00: out falls, the enable flip-flop samples MC
            if (!q1 && q2) mcl <= mc;
            // 10 -> 11: out rises; a step (MCL in state 10) makes this MX period 9
            mx_len <= (mcl && q1 && !q2) ? 4'd9 : 4'd8;
        end else begin
            k <= k + 1'b1;
        end
    end

    assign out = q2;
endmodule
