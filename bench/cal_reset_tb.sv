// Reset test of inuso_cal: the unknown output bits after reset, on the RTL or a gate-level netlist.
`timescale 1ns / 1ps

module cal_reset_tb;

    localparam int HALF_PERIOD = 100;       // 5 MHz clk
    localparam int Q_DELAY     = 60;        // q changes D after the falling edge
    localparam int SEARCH      = 20600;     // clocks checked after a release: a search and the held code
    localparam int RESET_HELD  = 4;         // clocks of reset with the clock running
    localparam int RESTART_AT  = 9000;      // clocks after the first release: inside the third step

    logic       clk, rst_n, q;
    logic       cal, swap, mod_rst_n, done;
    logic [4:0] trim;

    inuso_cal dut (.clk, .rst_n, .q, .cal, .swap, .trim, .mod_rst_n, .done);

    int unsigned unknown_bits = 0;
    int unsigned samples = 0;

    task automatic check(input string where);
        int unsigned bits;
        bits = $countbits({cal, swap, trim, mod_rst_n, done}, 1'bx, 1'bz);
        if (bits != 0 && unknown_bits < 20)
            $display("unknown at %0t ns (%s): cal %b swap %b trim %b mod_rst_n %b done %b",
                     $time, where, cal, swap, trim, mod_rst_n, done);
        unknown_bits += bits;
        samples += 1;
    endtask

    // CLOCK
    // unknown at power-up, then running before reset is asserted
    initial begin
        clk = 1'bx;
        #(HALF_PERIOD + 20) clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    end

    // MODULATOR STAND-IN
    // q is 0 after a reset clock and a free-running LFSR bit otherwise;
    // unknown while q_known is low
    logic        q_known = 1'b0;
    logic [15:0] lfsr = 16'hace1;
    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        q <= #(Q_DELAY) !q_known ? 1'bx : mod_rst_n === 1'b1 ? lfsr[15] : 1'b0;
    end

    // a reset between edges, checked at once, during and after its release
    task automatic reset_and_search(input string name);
        @(negedge clk) #30;
        rst_n = 1'b0;
        q_known = 1'b0;
        #5 check({name, ": just after rst_n fell"});
        repeat (RESET_HELD) @(negedge clk) check({name, ": during reset"});
        #30 rst_n = 1'b1;
        q_known = 1'b1;
    endtask

    initial begin
        rst_n = 1'bx;
        q = 1'bx;

        // from power-up, the clock running and q unknown
        repeat (3) @(posedge clk);
        reset_and_search("power-up");
        repeat (RESTART_AT) @(negedge clk) check("after the release");

        // again in the middle of the search
        reset_and_search("mid-search");
        repeat (SEARCH) @(negedge clk) check("after the second release");

        if (done !== 1'b1) $display("note: done is %b at the end of the second search", done);
        $display("checked %0d samples of 9 output bits", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
