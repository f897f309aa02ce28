// WLVM calibration controller

`timescale 1ns/1ps

module wlvm_ctrl #(
    parameter int N_START  = 4,
    parameter int N_SETTLE = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ext_wl,
    input  logic [3:0] scope_lo,
    input  logic [3:0] scope_hi,
    input  logic [7:0] rdata,
    output logic [3:0] row,
    output logic       col,
    output logic [7:0] wdata,
    output logic       wr,
    output logic       acc,
    output logic [3:0] code,
    output logic       cal_done,
    output logic       cal_err
);

    localparam int WAIT_MAX  = (N_START > N_SETTLE) ? N_START : N_SETTLE;
    localparam int WAIT_BITS = $clog2(WAIT_MAX);
    localparam logic [WAIT_BITS-1:0] START_LOAD  = WAIT_BITS'(N_START - 1);
    localparam logic [WAIT_BITS-1:0] SETTLE_LOAD = WAIT_BITS'(N_SETTLE - 1);

    localparam logic [3:0] CODE_TOP   = 4'd15;
    localparam logic [3:0] CODE_FIRST = 4'd7;

    typedef enum logic [3:0] {
        START,
        INIT_WRITE,
        INIT_READ,
        INIT_CHECK,
        SETTLE,
        TRIAL_WRITE,
        TRIAL_READ,
        TRIAL_CHECK,
        LOCK,
        DONE
    } state_t;

    state_t               state;
    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic [WAIT_BITS-1:0] wait_count;
    logic                 ext_wl_q;
    logic [3:0]           first_row;
    logic [3:0]           last_row;
    logic [3:0]           lo;
    logic [3:0]           hi;
    logic                 passed_any;
    logic                 fifth_trial;
    logic                 retried;
    logic                 second_half;
    logic                 trial_fail;
    logic                 check_valid;
    logic                 check_bit;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sample mode and scope pins
    // These flops have no reset so that the first cycle after release already sees the pins.
    always_ff @(posedge clk) begin
        ext_wl_q <= ext_wl;
        if (state == START) begin
            first_row <= scope_lo;
            last_row  <= scope_hi;
        end
    end

    // Word order and pattern
    logic       last_word;
    logic [3:0] next_row;
    logic       next_col;
    logic [7:0] pattern;
    logic [7:0] first_pattern;
    logic       reading;

    assign last_word     = (row == last_row) && col;
    assign next_row      = col ? row + 4'd1 : row;
    assign next_col      = ~col;
    assign pattern       = {8{next_row[0] ^ next_col}};
    assign first_pattern = {8{first_row[0]}};
    assign reading       = (state == INIT_READ) || (state == TRIAL_READ);

    // Compare read data
    // The periphery latches a read at the next rising edge and returns its data before the one
    // after, so the expected word is held for one cycle. An unknown read must count as a miss, so
    // the equality is tested in an if.
    logic match;
    always_comb begin
        match = 1'b0;
        if (rdata == {8{check_bit}}) match = 1'b1;
    end

    // Step the binary search
    logic       pass_now;
    logic [3:0] next_lo;
    logic [3:0] next_hi;
    logic [4:0] span;
    logic [3:0] lock_code;

    assign pass_now  = match && !trial_fail;
    assign next_lo   = pass_now ? lo : code + 4'd1;
    assign next_hi   = pass_now ? code : hi;
    assign span      = {1'b0, next_lo} + {1'b0, next_hi};
    assign lock_code = (next_hi == 4'd0) ? 4'd0 : next_hi + 4'd1;

    // Run the search
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= START;
            wait_count  <= START_LOAD;
            row         <= 4'd0;
            col         <= 1'b0;
            wdata       <= 8'd0;
            wr          <= 1'b0;
            acc         <= 1'b0;
            code        <= CODE_TOP;
            cal_done    <= 1'b0;
            cal_err     <= 1'b0;
            lo          <= 4'd0;
            hi          <= 4'd15;
            passed_any  <= 1'b0;
            fifth_trial <= 1'b0;
            retried     <= 1'b0;
            second_half <= 1'b0;
            trial_fail  <= 1'b0;
            check_valid <= 1'b0;
            check_bit   <= 1'b0;
        end else begin
            // Hold the expected data of the read in flight
            check_valid <= reading;
            check_bit   <= row[0] ^ col ^ (state == TRIAL_READ && !second_half);
            if (check_valid && !match) trial_fail <= 1'b1;

            case (state)
                START: begin
                    if (ext_wl_q) begin
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end else if (wait_count == '0) begin
                        row   <= first_row;
                        col   <= 1'b0;
                        wdata <= first_pattern;
                        wr    <= 1'b1;
                        acc   <= 1'b1;
                        state <= INIT_WRITE;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                INIT_WRITE: begin
                    wr    <= 1'b0;
                    state <= INIT_READ;
                end

                INIT_READ: begin
                    acc   <= 1'b0;
                    state <= INIT_CHECK;
                end

                INIT_CHECK: begin
                    if (match && last_word) begin
                        code       <= CODE_FIRST;
                        wait_count <= SETTLE_LOAD;
                        state      <= SETTLE;
                    end else if (match) begin
                        row     <= next_row;
                        col     <= next_col;
                        wdata   <= pattern;
                        wr      <= 1'b1;
                        acc     <= 1'b1;
                        retried <= 1'b0;
                        state   <= INIT_WRITE;
                    end else if (!retried) begin
                        wr      <= 1'b1;
                        acc     <= 1'b1;
                        retried <= 1'b1;
                        state   <= INIT_WRITE;
                    end else begin
                        cal_err    <= 1'b1;
                        wait_count <= SETTLE_LOAD;
                        state      <= LOCK;
                    end
                end

                SETTLE: begin
                    if (wait_count == '0) begin
                        row         <= first_row;
                        col         <= 1'b0;
                        wdata       <= ~first_pattern;
                        wr          <= 1'b1;
                        acc         <= 1'b1;
                        second_half <= 1'b0;
                        trial_fail  <= 1'b0;
                        state       <= TRIAL_WRITE;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                TRIAL_WRITE: begin
                    if (last_word) begin
                        row   <= first_row;
                        col   <= 1'b0;
                        wr    <= 1'b0;
                        state <= TRIAL_READ;
                    end else begin
                        row   <= next_row;
                        col   <= next_col;
                        wdata <= second_half ? pattern : ~pattern;
                    end
                end

                // The compare of the last ~P read falls in the first cycle of the P writes.
                TRIAL_READ: begin
                    if (!last_word) begin
                        row <= next_row;
                        col <= next_col;
                    end else if (!second_half) begin
                        row         <= first_row;
                        col         <= 1'b0;
                        wdata       <= first_pattern;
                        wr          <= 1'b1;
                        second_half <= 1'b1;
                        state       <= TRIAL_WRITE;
                    end else begin
                        acc   <= 1'b0;
                        state <= TRIAL_CHECK;
                    end
                end

                TRIAL_CHECK: begin
                    wait_count <= SETTLE_LOAD;
                    if (pass_now) passed_any <= 1'b1;

                    // Close the search after four trials or the fifth
                    if (fifth_trial) begin
                        cal_err <= 1'b1;
                        state   <= LOCK;
                    end else if (next_lo != next_hi) begin
                        lo    <= next_lo;
                        hi    <= next_hi;
                        code  <= span[4:1];
                        state <= SETTLE;
                    end else if (passed_any || pass_now) begin
                        code  <= lock_code;
                        state <= LOCK;
                    end else begin
                        fifth_trial <= 1'b1;
                        code        <= CODE_TOP;
                        state       <= SETTLE;
                    end
                end

                LOCK: begin
                    if (wait_count == '0) begin
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                default: begin
                    acc <= 1'b0;
                    wr  <= 1'b0;
                end
            endcase
        end
    end

endmodule
