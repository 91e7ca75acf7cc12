// Lab 4 template: swallow counter and program counter of the pulse-swallow
// divider N = 32*P + S = 512..519 (P = 16, S = 0..7) around the 32/33
// dual-modulus prescaler of Lab 3.  Fill in the TODOs; the grader
// (tclsh labs/lab4-divider/grade.tcl YOUR_FOLDER) fails until none is left.
//
// The contract with the prescaler (read handout.md):
//   clk = prescaler output fck; a rising edge starts a prescaler period.
//   The prescaler samples MC on the FALLING edge of fck in period k-1 and
//   uses it for period k: MC must be a flip-flop output, registered on the
//   rising edge k-1 (a look-ahead), and settled before the falling edge.
//   MC = 1 exactly for periods 0 .. S-1 of every output period.
//   out rises at the start of every output period (period 0).
//
// Ports and names are fixed (the grader's benches connect them by name).
module divider_counters #(
    parameter P  = 16,   // program counter modulus (output = P prescaler periods)
    parameter PW = 4,    // width of the program counter
    parameter SW = 3     // width of s
) (
    input  wire          clk,    // prescaler output fck
    input  wire          rst_n,  // asynchronous reset, active low
    input  wire [SW-1:0] s,      // swallow count S
    output reg           mc,     // modulus control: 1 = divide by 33
    output wire          out     // divider output, period (32P+S) input cycles
);
    reg [PW-1:0] pcnt;   // program counter, counts P-1 .. 0
    reg [SW-1:0] sc;     // swallow counter, S .. 0

    // TODO: when must the swallow counter be (re)loaded with s, so that MC,
    // registered one edge ahead, is 1 for period 0 of the next output period?
    wire          load    = 1'b0;
    // TODO: next value of the swallow counter (load s, else count down to 0
    // and stay there)
    wire [SW-1:0] sc_next = sc;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pcnt <= 1;
            sc   <= 0;
            mc   <= 1'b0;
        end else begin
            pcnt <= (pcnt == 0) ? P - 1 : pcnt - 1'b1;
            sc   <= sc_next;
            // TODO: MC for the period that starts at the next edge
            mc   <= 1'b0;
        end
    end

    // first half of the output period high: a flip-flop output (glitch-free)
    assign out = (pcnt >= P / 2);
endmodule
