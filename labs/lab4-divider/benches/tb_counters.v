// Lab 4 counters bench: divider_counters (RTL or the synthesized gate
// netlist) driven by a behavioural 32/33 prescaler on an input clock fin.
//
// Behavioural prescaler: counts fin rising edges; a period is 32 or 33 fin
// cycles; fck is high for the first 16 fin cycles of a period and rises at
// the period start.  The modulus of the period starting at fck edge k is
// the MC value sampled K fin cycles before edge k (K = 0: at the fin edge
// that makes the fck edge, i.e. before the counters can react to it).
// For each S = 0..7 and each sample point K in {0, 16}: reset, let the first
// output period go by, then report NPER complete output periods (out rising
// edge to out rising edge) as
//   PERIOD K=<k> S=<s> N=<fin cycles> SEQ=<modulus of each fck period>
// and at the end  DONE <number of periods reported>.
`timescale 1ns/1ps
module tb_counters;
    parameter real TFIN = 0.5;   // fin period, ns (2 GHz); fck ~ 62.5 MHz
    parameter NPER = 3;

    reg fin = 0;
    always #(TFIN/2) fin = ~fin;

    reg        rst_n = 1;
    reg  [2:0] s = 0;
    wire       mc, out;
    reg        fck = 0;
    integer    K = 0;

    divider_counters dut (.clk(fck), .rst_n(rst_n), .s(s), .mc(mc), .out(out));

    // behavioural 32/33 prescaler
    integer cnt = 0, len = 32;
    reg     mc_s = 0;
    always @(posedge fin) begin
        if (K > 0 && cnt == len - 1 - K) mc_s <= mc;
        if (cnt == len - 1) begin
            cnt <= 0;
            len <= ((K == 0 ? mc : mc_s) === 1'b1) ? 33 : 32;
            fck <= 1;
        end else begin
            cnt <= cnt + 1;
            if (cnt + 1 == 16) fck <= 0;
        end
    end

    // measurement: fin cycles per fck period and per output period
    real    t_fck = -1.0, t_out = -1.0;
    integer nout = 0, reported = 0;
    reg [8*200-1:0] seq;
    integer m;
    always @(posedge fck) begin
        if (t_fck >= 0) begin
            m = $rtoi(($realtime - t_fck) / TFIN + 0.5);
            $sformat(seq, "%0s %0d", seq, m);
        end
        t_fck = $realtime;
    end
    always @(posedge out) begin
        if (rst_n) begin
            nout = nout + 1;
            if (nout >= 2 && t_out >= 0) begin
                $display("PERIOD K=%0d S=%0d N=%0d SEQ=%0s", K, s,
                         $rtoi(($realtime - t_out) / TFIN + 0.5), seq);
                reported = reported + 1;
            end
            t_out = $realtime;
            seq = "";
        end
    end

    integer k, si;
    initial begin
        for (k = 0; k < 2; k = k + 1) begin
            for (si = 0; si < 8; si = si + 1) begin
                rst_n = 0; K = k * 16; s = si;
                nout = 0; t_out = -1.0; t_fck = -1.0; seq = "";
                #(10 * TFIN);
                @(negedge fin) rst_n = 1;
                wait (nout == NPER + 1);
                #1;
            end
        end
        $display("DONE %0d", reported);
        $finish;
    end
    initial begin
        #(20000 * 32 * TFIN * 2);
        $display("TIMEOUT");
        $finish;
    end
endmodule
