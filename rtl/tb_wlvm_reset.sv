// WLVM controller reset test

`timescale 1ns/1ps

module tb_wlvm_reset;

    localparam int N_START      = 4;
    localparam int N_SETTLE     = 40;
    localparam int RESET_CYCLES = 110;
    localparam int TIMEOUT      = 3000;
    localparam int USER_OPS     = 200;
    localparam int SHOWN        = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ext_wl;
    logic [3:0] scope_lo;
    logic [3:0] scope_hi;
    logic [7:0] rdata;

    // User pins, which reach only the periphery
    logic [4:0] addr;
    logic [7:0] din;
    logic       we;
    logic       en;

    logic [3:0] row;
    logic       col;
    logic [7:0] wdata;
    logic       wr;
    logic       acc;
    logic [3:0] code;
    logic       cal_done;
    logic       cal_err;

    wlvm_ctrl #(
        .N_START  (N_START),
        .N_SETTLE (N_SETTLE)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .ext_wl   (ext_wl),
        .scope_lo (scope_lo),
        .scope_hi (scope_hi),
        .rdata    (rdata),
        .row      (row),
        .col      (col),
        .wdata    (wdata),
        .wr       (wr),
        .acc      (acc),
        .code     (code),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

    always #5 clk = ~clk;

    // Word store behind the port latches and mux
    // A word never written reads unknown, as a cell after power-up can. A word marked in drop
    // ignores its next write, so that a read returns unknown data to the search. The latches
    // close at the rising edge and the word is accessed in the cycle that follows.
    logic [7:0] words [0:31];
    bit         drop  [0:31];

    always @(posedge clk) begin
        logic       port_sel;
        logic [4:0] port_word;
        logic [7:0] port_wdata;
        logic       port_wr;
        logic       port_acc;

        port_sel = cal_done;
        if (port_sel === 1'b1) begin
            port_word  = addr;
            port_wdata = din;
            port_wr    = we;
            port_acc   = en;
        end else begin
            port_word  = {row, col};
            port_wdata = wdata;
            port_wr    = wr;
            port_acc   = acc;
        end

        #1;
        if (port_acc === 1'b1) begin
            if (port_wr) begin
                if (drop[port_word]) drop[port_word] = 1'b0;
                else                 words[port_word] = port_wdata;
            end else begin
                #2;
                rdata = words[port_word];
            end
        end
    end

    // Count unknown outputs
    // Every output is sampled 1 ns after each clock edge while checking is on.
    int    unknown_count = 0;
    int    samples = 0;
    bit    checking = 1'b0;
    string run_name = "";

    task automatic sample_outputs();
        string names [0:7];
        bit    unknown [0:7];

        names   = '{"row", "col", "wdata", "wr", "acc", "code", "cal_done", "cal_err"};
        unknown = '{$isunknown(row), $isunknown(col), $isunknown(wdata), $isunknown(wr),
                    $isunknown(acc), $isunknown(code), $isunknown(cal_done), $isunknown(cal_err)};
        samples++;
        for (int i = 0; i < 8; i++)
            if (unknown[i]) begin
                unknown_count++;
                if (unknown_count <= SHOWN)
                    $display("unknown %s in run '%s' at %0.1f ns (rst_n %b)", names[i], run_name,
                             $realtime, rst_n);
            end
    endtask

    always @(clk) begin
        #1;
        if (checking) sample_outputs();
    end

    // Release reset and wait for the lock
    task automatic release_and_wait(output bit done);
        done = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < TIMEOUT && cal_done !== 1'b1; i++) @(negedge clk);
        done = cal_done === 1'b1;
        if (!done) $display("run '%s': cal_done never rose", run_name);
    endtask

    // Drive the user port with random operations
    task automatic user_port(input int count);
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            addr = $urandom;
            din  = $urandom;
            we   = $urandom;
            en   = $urandom;
        end
        @(negedge clk);
        we = 1'b0;
        en = 1'b0;
    endtask

    // Drive the inputs to a known idle state
    task automatic idle_inputs(input logic external);
        addr     = '0;
        din      = '0;
        we       = 1'b0;
        en       = 1'b0;
        ext_wl   = external;
        scope_lo = 4'd0;
        scope_hi = 4'd15;
        rdata    = '0;
    endtask

    task automatic close_run(input int unknown_before, input int samples_before, input bit done);
        string ending = done ? "" : ", cal_done never rose";
        $display("run '%s': %0d unknown outputs in %0d samples of the 8 outputs, code %0d, cal_err %b%s",
                 run_name, unknown_count - unknown_before, samples - samples_before, code, cal_err, ending);
    endtask

    int  unknown_before;
    int  samples_before;
    bit  done;
    bit  all_done = 1'b1;
    int  seed;

    initial begin
        seed = 20265;
        seed = $urandom(seed);

        // Reset from time 0 with every input driven
        run_name = "inputs driven";
        unknown_before = unknown_count;
        samples_before = samples;
        rst_n = 1'b0;
        idle_inputs(1'b0);
        for (int w = 0; w < 32; w++) begin
            words[w] = 'x;
            drop[w]  = 1'b0;
        end
        #1 checking = 1'b1;
        sample_outputs();
        repeat (RESET_CYCLES) @(negedge clk);
        release_and_wait(done);
        all_done &= done;
        user_port(USER_OPS);
        close_run(unknown_before, samples_before, done);

        // Reset in the middle of a search, between clock edges
        run_name = "reset during a search";
        unknown_before = unknown_count;
        samples_before = samples;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (400) @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (20) @(negedge clk);
        release_and_wait(done);
        all_done &= done;
        user_port(USER_OPS);
        close_run(unknown_before, samples_before, done);

        // Reset with inputs unknown where the macro's neighbours can leave them so
        // The user pins float until the user has seen CAL_DONE, the read data holds no read yet,
        // and the strap pins settle while reset is still low.
        run_name = "inputs unknown";
        unknown_before = unknown_count;
        samples_before = samples;
        @(negedge clk);
        rst_n    = 1'b0;
        addr     = 'x;
        din      = 'x;
        we       = 1'bx;
        en       = 1'bx;
        ext_wl   = 1'bx;
        scope_lo = 'x;
        scope_hi = 'x;
        rdata    = 'x;
        for (int w = 0; w < 32; w++) words[w] = 'x;
        drop[{4'd3, 1'b0}] = 1'b1;
        drop[{4'd7, 1'b1}] = 1'b1;
        repeat (RESET_CYCLES / 2) @(negedge clk);
        ext_wl   = 1'b0;
        scope_lo = 4'd3;
        scope_hi = 4'd12;
        repeat (RESET_CYCLES / 2) @(negedge clk);
        release_and_wait(done);
        all_done &= done;
        addr = '0;
        din  = '0;
        we   = 1'b0;
        en   = 1'b0;
        user_port(USER_OPS);
        close_run(unknown_before, samples_before, done);

        // EXT_WL high at reset
        run_name = "EXT_WL high";
        unknown_before = unknown_count;
        samples_before = samples;
        @(negedge clk);
        rst_n = 1'b0;
        idle_inputs(1'b1);
        repeat (RESET_CYCLES) @(negedge clk);
        release_and_wait(done);
        all_done &= done;
        user_port(USER_OPS);
        close_run(unknown_before, samples_before, done);

        // Stop with an error when a run never locked, because its outputs were not seen to the end
        checking = 1'b0;
        $display("x_after_reset = %0d", unknown_count);
        if (!all_done) $fatal(1, "a run never reached cal_done");
        $finish;
    end

endmodule
