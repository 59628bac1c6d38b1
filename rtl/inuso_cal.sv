// Start-up offset calibration of INUSO: a successive-approximation search of the trim code.
module inuso_cal (
    input  logic       clk,
    input  logic       rst_n,           // asynchronous assert, synchronous release
    input  logic       q,               // changes D after the falling clk edge
    output logic       cal,
    output logic       swap,
    output logic [4:0] trim,            // trim4 = NOT u4, trim3..0 = u3..0
    output logic       mod_rst_n,
    output logic       done
);

    // One SAR step is a reset clock, two discarded decisions, 2048 counted
    // with swap = 0, 2048 with swap = 1, then q_next, the decision on the
    // integrator's final state. The q taken on the edge that ends a clock is
    // the decision made in that clock, so q_next arrives on the edge that
    // starts the next step.
    localparam int unsigned COUNTED     = 4096;
    localparam int unsigned STEP        = 1 + 2 + COUNTED + 1;     // 4100 clocks
    localparam int unsigned FIRST_TAKEN = 3;                       // clock of the first counted decision
    localparam int unsigned SWAP_START  = 1 + 2 + COUNTED / 2;     // first clock with swap = 1
    localparam int unsigned THRESHOLD   = 4098;                    // a half count above this clears the bit

    // RESET SYNCHRONISER
    logic [1:0] release_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    wire run_n = release_sync[1];

    // SEARCH
    logic [4:0]  u;                     // offset-binary code c + 16
    logic [4:0]  bit_mask;              // the bit on trial, one-hot
    logic [12:0] clock_index;           // 0 .. STEP - 1 within a step
    logic [12:0] ones;
    logic        searching;

    wire        last_clock = clock_index == 13'(STEP - 1);
    wire        taken      = clock_index >= 13'(FIRST_TAKEN);
    wire [13:0] half_count = {ones, q};                            // 2 ones + q_next on the last clock
    wire        too_high   = half_count > 14'(THRESHOLD);
    wire [4:0]  u_decided  = too_high ? (u & ~bit_mask) : u;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            u           <= 5'b10000;
            bit_mask    <= 5'b10000;
            clock_index <= '0;
            ones        <= '0;
            searching   <= 1'b0;
            cal         <= 1'b0;
            swap        <= 1'b0;
            mod_rst_n   <= 1'b0;
            done        <= 1'b0;
        end else if (!searching && !done) begin
            // reset clock of the first step, on trial u = 10000
            searching   <= 1'b1;
            cal         <= 1'b1;
        end else if (searching && last_clock) begin
            ones        <= '0;
            clock_index <= '0;
            swap        <= 1'b0;
            mod_rst_n   <= 1'b0;
            if (bit_mask == 5'b00001) begin
                // the code found and held, normal mode after one reset clock
                u         <= u_decided;
                searching <= 1'b0;
                cal       <= 1'b0;
                done      <= 1'b1;
            end else begin
                u        <= u_decided | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
            end
        end else if (searching) begin
            clock_index <= clock_index + 13'd1;
            mod_rst_n   <= 1'b1;
            if (taken) ones <= ones + 13'(q);
            if (clock_index + 13'd1 == 13'(SWAP_START)) swap <= 1'b1;
        end else begin
            mod_rst_n <= 1'b1;
        end

    assign trim = {~u[4], u[3:0]};

endmodule
