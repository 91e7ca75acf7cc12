// prescaler_3233 -- behavioural model of your Lab 3 32/33 prescaler
// (student template).  Cycle-accurate at the level of input (fin) rising
// edges: the grader runs it with the Lab 4 counters (divider.v) and compares
// the input cycles of every prescaler period and every output period with
// ngspice on the transistor-level prescaler, for N = 512 and N = 519.
//
// Read labs/lab3-prescaler/reference/prescaler.spice before you write it:
//   - the mux output MX rises every 8 input periods, 9 after a phase step
//   - the divide-by-4 is a Johnson counter on MX; out is its second bit
//   - WHEN is MC sampled (which edge of which signal)?  WHEN does the
//     pointer step, and which MX period becomes 9 long?
// A model that samples MC one period late still gives 32 and 33, and even
// N = 519 per output period, but not the same sequence: the grader fails it.
`timescale 1ns/1ps
module prescaler_3233 (
    input  wire fin,   // RF input
    input  wire mc,    // modulus control: 1 -> a period of 33
    input  wire rst,   // asynchronous reset, active high
    output wire out    // fin/32 or fin/33
);
    reg [3:0] k;       // fin cycles into the current MX period
    reg [3:0] mx_len;  // 8, or 9 after a phase step
    reg       q1, q2;  // divide-by-4
    reg       mcl;     // MC as the enable flip-flop holds it

    wire mx_edge = (k == mx_len - 1);

    always @(posedge fin or posedge rst) begin
        if (rst) begin
            k <= 0; mx_len <= 8; q1 <= 1'b0; q2 <= 1'b0; mcl <= 1'b0;
        end else if (mx_edge) begin
            k <= 0;
            // TODO: the divide-by-4 (q1, q2)
            // TODO: sample MC into mcl at the edge the circuit samples it
            // TODO: mx_len of the MX period that starts here (8 or 9)
        end else begin
            k <= k + 1'b1;
        end
    end

    assign out = q2;
endmodule
