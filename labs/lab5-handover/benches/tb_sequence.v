// Lab 5 sequence bench: the divider model (prescaler_3233 + counters) on an
// ideal fin, reset released, S fixed by +S=<s>.  Prints the fin-edge index of
// every fck and out rising edge after reset until NOUT out edges:
//   FCK <index>      OUT <index>      DONE
// (index = number of fin rising edges since the reset release).  The Tcl
// side turns them into input cycles per prescaler / output period.
`timescale 1ns/1ps
module tb_sequence;
    parameter real TFIN = 0.5;
    parameter NOUT = 3;
    reg fin = 0;
    always #(TFIN/2) fin = ~fin;
    reg rst = 0;   // a real reset edge at 0.1 ns (an initial 1 is no edge)
    reg [2:0] s;
    wire fck, mc, out;
    integer n = 0, nout = 0, sv;
    reg started = 0;
    always @(negedge rst) started = 1;
    divider dut (.fin(fin), .rst(rst), .s(s), .fck(fck), .mc(mc), .out(out));
    always @(posedge fin) if (!rst && started) n = n + 1;
    always @(posedge fck) if (started) $display("FCK %0d", n);
    always @(posedge out) if (started) begin
        $display("OUT %0d", n);
        nout = nout + 1;
        if (nout == NOUT) begin $display("DONE"); $finish; end
    end
    initial begin
        if (!$value$plusargs("S=%d", sv)) begin $display("ERROR no +S"); $finish; end
        s = sv;
        #0.1 rst = 1;
        #(4.2 * TFIN - 0.1) rst = 0;
    end
    initial begin #(TFIN * 20000); $display("TIMEOUT"); $finish; end
endmodule
