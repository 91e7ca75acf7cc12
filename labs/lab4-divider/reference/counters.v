// Lab 4 reference: swallow counter and program counter of the pulse-swallow
// divider N = 32*P + S = 512..519 (P = 16, S = 0..7) around the 32/33
// dual-modulus prescaler.
//
// Clocking and MC timing (the contract with the Lab 3 prescaler)
//   clk  = prescaler output fck (rising edge = start of a prescaler period).
//   The prescaler's phase-change enable is clocked by the same fck rising
//   edge (the /4 output): the MC value it sees just BEFORE edge k decides
//   the modulus of the period that STARTS at edge k (the mux steps one input
//   period later, lengthening that period to 33).
//   So MC is a registered look-ahead: the value this block registers on
//   edge k-1 (valid clk-to-q after it) is the modulus of period k.  MC is
//   stable for a whole fck period (~16 ns at 62.5 MHz) minus clk-to-q, so
//   the prescaler may sample it anywhere in [edge k-1 + tcq + tsetup,
//   edge k + thold]; the bench checks sample points 0 and 16 input cycles
//   before the edge.  Hold at edge k needs tcq(min) > thold + clock skew.
//
// Counting (pcnt = program counter, counts P-1 .. 0, reloads at 0)
//   Period j of an output period (j = 0 .. P-1) starts at the edge where
//   pcnt becomes P-1-j.  out = pcnt MSB: it rises on the reload edge, so
//   every output period starts at an out rising edge, 50 % duty.
//   The swallow counter sc is (re)loaded with s on the edge BEFORE the
//   reload (pcnt 1 -> 0), together with MC <= (s != 0) for period 0; after
//   that each edge decrements sc (saturating at 0) and registers
//   MC <= (sc_next != 0).  Hence MC = 1 exactly for periods 0 .. S-1:
//   S periods of 33 then P-S of 32, N = 33*S + 32*(P-S) = 32*P + S.
//   s is sampled only at the load edge: a change of s takes effect cleanly
//   in the next output period.
//
// Reset (rst_n low, asynchronous): pcnt = 1, sc = 0, MC = 0, so the first
// edge after reset loads sc and MC and the second edge starts a clean
// output period (out rises).  MC is glitch-free (a flip-flop output).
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
    reg [PW-1:0] pcnt;   // program counter, P-1 .. 0
    reg [SW-1:0] sc;     // swallow counter, S .. 0

    wire          load    = (pcnt == 1);        // last-but-one period: load for the next output period
    wire [SW-1:0] sc_next = load ? s : (sc != 0 ? sc - 1'b1 : sc);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pcnt <= 1;
            sc   <= 0;
            mc   <= 1'b0;
        end else begin
            pcnt <= (pcnt == 0) ? P - 1 : pcnt - 1'b1;
            sc   <= sc_next;
            mc   <= (sc_next != 0);
        end
    end

    // first half of the output period high (pcnt >= P/2); for P = 16 this is
    // the MSB flip-flop itself, so out is glitch-free
    assign out = (pcnt >= P / 2);
endmodule
