// A pulse generator's model driving a latch's model (Icarus): at each rising CLK the latch must
// take D, and between edges hold it while D moves. The pulse takes no simulated time, so this
// proves it is still seen. Cells and pins from tests/cases/pulse_latch.sh (-D defines).
`timescale 1ns / 1ps
module pulse_latch_tb;
    reg clk = 0, d = 0;
    wire p, q;
    integer bad = 0, k;
    `PG  g (.`PG_CLK(clk), .`PG_OUT(p));
    `LAT l (.`LAT_EN(p), .`LAT_D(d), .`LAT_Q(q));
    task edge_takes(input v);
        begin
            d = v; #1 clk = 1; #1;
            if (q !== v) begin bad = bad + 1; $display("FAIL: D=%b at a rising CLK, Q=%b", v, q); end
            d = !v; #1;
            if (q !== v) begin bad = bad + 1; $display("FAIL: D moved with CLK high, Q=%b (held %b)", q, v); end
            clk = 0; #1;
            if (q !== v) begin bad = bad + 1; $display("FAIL: D moved with CLK low, Q=%b (held %b)", q, v); end
        end
    endtask
    initial begin
        for (k = 0; k < 4; k = k + 1) edge_takes(k[0]);
        edge_takes(1'b1); edge_takes(1'b1);
        if (bad == 0) $display("PULSE_LATCH: ok (8 edges)"); else $display("PULSE_LATCH: FAIL (%0d)", bad);
        $finish;
    end
endmodule
