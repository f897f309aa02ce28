// WLVM controller testbench

`timescale 1ns/1ps

module tb_wlvm_ctrl;

    localparam int N_START      = 4;
    localparam int N_SETTLE     = 40;
    localparam int RESET_CYCLES = 100;
    localparam int TIMEOUT      = 3000;
    localparam int NONE         = -1;

    // Controller pins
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

    logic [18:0] in_vec;
    logic [20:0] out_vec;

    assign in_vec[0]     = clk;
    assign in_vec[1]     = rst_n;
    assign in_vec[2]     = ext_wl;
    assign in_vec[6:3]   = scope_lo;
    assign in_vec[10:7]  = scope_hi;
    assign in_vec[18:11] = rdata;

    wire [3:0] row      = out_vec[3:0];
    wire       col      = out_vec[4];
    wire [7:0] wdata    = out_vec[12:5];
    wire       wr       = out_vec[13];
    wire       acc      = out_vec[14];
    wire [3:0] code     = out_vec[18:15];
    wire       cal_done = out_vec[19];
    wire       cal_err  = out_vec[20];

    wlvm_cosim #(
        .N_START  (N_START),
        .N_SETTLE (N_SETTLE)
    ) dut (
        .in_vec  (in_vec),
        .out_vec (out_vec)
    );

    always #5 clk = ~clk;

    // Array model
    // Thresholds are codes: a cell takes new data when the rail is at or above the code of that direction.
    int   thr01   [0:15][0:15];
    int   thr10   [0:15][0:15];
    int   x_below [0:15][0:15];
    int   flaky   [0:15][0:15];
    logic stored  [0:15][0:15];
    logic shadow  [0:15][0:15];

    // Port latches and mux
    logic       port_sel;
    logic [3:0] port_row;
    logic       port_col;
    logic [7:0] port_wdata;
    logic       port_wr;
    logic       port_acc;

    // Rail model
    // The rail comes up rail_start cycles after the run's power-up, which is also where reset
    // falls, and follows a code change rail_lag cycles late.
    int rail_start;
    int rail_lag;
    int ext_level;
    int level;
    int powered;
    int released;
    int code_age;
    int prev_code;
    logic [3:0] last_code = 4'd15;

    // Search record
    int   trial_code [0:7];
    int   trials;
    int   search_accesses;
    bit   done_seen;
    int   done_cycle;
    int   done_code_age;
    logic [3:0] done_code;
    bit   noise;
    bit   checking;

    int case_errors;
    int passed;
    int failed;

    task automatic fail(input string message);
        $display("  ERROR at %0t ns: %s", $time / 1000, message);
        case_errors++;
    endtask

    function automatic bit in_scope(input int r, input int lo, input int hi);
        return (lo <= hi) ? (r >= lo && r <= hi) : (r >= lo || r <= hi);
    endfunction

    function automatic logic checker_bit(input int r, input int c);
        return ((r + c) % 2) != 0;
    endfunction

    task automatic write_cell(input int r, input int c, input logic value);
        int threshold;
        if (stored[r][c] !== value) begin
            threshold = value ? thr01[r][c] : thr10[r][c];
            if (level >= threshold) begin
                if (flaky[r][c] > 0) flaky[r][c]--;
                else                 stored[r][c] = value;
            end
        end
    endtask

    // Model rail, periphery, array and monitors
    always @(posedge clk) begin
        logic [7:0] read_bits;
        logic       bit_p;
        int         c;

        // Close the port latches on the values in front of the edge
        port_sel = cal_done;
        if (port_sel === 1'b1) begin
            port_row   = addr[4:1];
            port_col   = addr[0];
            port_wdata = din;
            port_wr    = we;
            port_acc   = en;
        end else begin
            port_row   = row;
            port_col   = col;
            port_wdata = wdata;
            port_wr    = wr;
            port_acc   = acc;
        end

        #1;
        powered++;
        if (!rst_n) released = 0;
        else        released++;

        if (code !== last_code) begin
            prev_code = last_code;
            last_code = code;
            code_age  = 0;
        end else begin
            code_age++;
        end

        if (ext_wl)                    level = ext_level;
        else if (powered < rail_start) level = -1;
        else if (code_age < rail_lag)  level = prev_code;
        else                           level = code;

        if (checking && $isunknown(out_vec))
            fail($sformatf("unknown output %b", out_vec));

        // Check search accesses as the periphery performs them
        if (rst_n && port_sel !== 1'b1 && port_acc) begin
            search_accesses++;
            bit_p = checker_bit(port_row, port_col);
            if (!in_scope(port_row, scope_lo, scope_hi))
                fail($sformatf("search access to row %0d outside scope", port_row));
            if (code_age <= N_SETTLE)
                fail($sformatf("access performed %0d cycles after a code change", code_age));
            if (port_wr && port_wdata !== {8{bit_p}} && port_wdata !== {8{~bit_p}})
                fail($sformatf("search wrote %h to row %0d col %0d", port_wdata, port_row, port_col));
            if (port_wr && port_wdata === {8{~bit_p}} && port_row == scope_lo && port_col == 1'b0) begin
                if (trials < 8) trial_code[trials] = code;
                trials++;
            end
        end

        // Check the lock and the idle controller after it
        if (rst_n && cal_done && !done_seen) begin
            done_seen     = 1'b1;
            done_cycle    = released;
            done_code_age = code_age;
            done_code     = code;
        end
        if (done_seen && rst_n && !cal_done)
            fail("cal_done fell");
        if (done_seen && rst_n && code !== done_code)
            fail($sformatf("code moved from %0d to %0d after cal_done", done_code, code));
        if (done_seen && rst_n && (acc !== 1'b0 || wr !== 1'b0))
            fail($sformatf("controller not idle after cal_done: acc %b wr %b", acc, wr));

        // Access the array
        if (port_acc === 1'b1) begin
            for (int b = 0; b < 8; b++) begin
                c = 2 * b + port_col;
                if (port_wr) write_cell(port_row, c, port_wdata[b]);
                else         read_bits[b] = (level < x_below[port_row][c]) ? 1'bx : stored[port_row][c];
            end
            if (!port_wr) begin
                #2;
                rdata = read_bits;
            end
        end
    end

    always @(negedge clk)
        if (checking && $isunknown(out_vec))
            fail($sformatf("unknown output %b", out_vec));

    // Drive user pins during the search
    always @(negedge clk)
        if (noise) begin
            addr = $urandom;
            din  = $urandom;
            we   = $urandom;
            en   = $urandom;
        end

    // Prepare the array
    task automatic setup_array(input int highest, input bit random_state);
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++) begin
                thr01[r][c]   = (highest > 0) ? $urandom % (highest + 1) : 0;
                thr10[r][c]   = (highest > 0) ? $urandom % (highest + 1) : 0;
                x_below[r][c] = 0;
                flaky[r][c]   = 0;
                stored[r][c]    = random_state ? ($urandom % 2) != 0 : ~checker_bit(r, c);
            end
        rail_start = 60;
        rail_lag   = 30;
        ext_level  = 15;
    endtask

    // Cycles from release to cal_done
    // Each initial write or retry takes a write, a read and a check cycle. Each trial takes its
    // settling wait, four passes over the words and a check cycle after the last read.
    function automatic int done_after(input int words, input int retries, input int trial_count);
        return 2 + N_START + 3 * (words + retries) + trial_count * (N_SETTLE + 4 * words + 1) + N_SETTLE;
    endfunction

    // Predict the search for the weakest threshold in scope
    int   predicted_code [0:7];
    int   predicted_trials;
    int   predicted_lock;
    logic predicted_err;

    task automatic predict(input int weakest);
        int lo = 0;
        int hi = 15;
        int mid;
        bit passed_any = 0;
        predicted_trials = 0;
        for (int i = 0; i < 4; i++) begin
            mid = (lo + hi) / 2;
            predicted_code[predicted_trials++] = mid;
            if (mid >= weakest) begin
                hi = mid;
                passed_any = 1;
            end else begin
                lo = mid + 1;
            end
        end
        if (!passed_any) begin
            predicted_code[predicted_trials++] = 15;
            predicted_lock = 15;
            predicted_err  = 1'b1;
        end else begin
            predicted_lock = (hi == 0) ? 0 : hi + 1;
            predicted_err  = 1'b0;
        end
    endtask

    // Reset, release and wait for cal_done
    task automatic start_run(input int lo, input int hi, input logic external);
        @(negedge clk);
        rst_n    = 1'b0;
        powered  = 0;
        noise    = 1'b0;
        scope_lo = lo;
        scope_hi = hi;
        ext_wl   = external;
        addr     = '0;
        din      = '0;
        we       = 1'b0;
        en       = 1'b0;
        #0.5;
        if (code !== 4'd15 || cal_done !== 1'b0 || cal_err !== 1'b0 || acc !== 1'b0 || wr !== 1'b0)
            fail($sformatf("outputs not at reset values: %b", out_vec));
        repeat (RESET_CYCLES) @(negedge clk);
        trials          = 0;
        search_accesses = 0;
        done_seen       = 1'b0;
        rst_n           = 1'b1;
        noise           = 1'b1;
    endtask

    task automatic wait_done();
        for (int i = 0; i < TIMEOUT && !done_seen; i++) @(negedge clk);
        noise = 1'b0;
        en    = 1'b0;
        we    = 1'b0;
        if (!done_seen) fail("cal_done never rose");
    endtask

    // Run one calibration and check its result
    task automatic run_case(input string name, input int lo, input int hi, input logic external,
                            input int weakest, input int want_lock, input logic want_err,
                            input int want_cycles, input int user_ops);
        case_errors = 0;
        start_run(lo, hi, external);
        wait_done();

        if (cal_err !== want_err) fail($sformatf("cal_err %b, expected %b", cal_err, want_err));
        if (code !== want_lock) fail($sformatf("lock %0d, expected %0d", code, want_lock));
        if (want_cycles != NONE && done_cycle != want_cycles)
            fail($sformatf("cal_done after %0d cycles, expected %0d", done_cycle, want_cycles));
        if (!external && done_code_age < N_SETTLE)
            fail($sformatf("cal_done %0d cycles after the lock code", done_code_age));
        if (external && search_accesses != 0)
            fail($sformatf("%0d accesses with ext_wl set", search_accesses));

        // Compare the trial codes
        if (weakest == NONE) begin
            predicted_trials = 0;
        end else begin
            predict(weakest);
            if (predicted_lock != want_lock || predicted_err !== want_err)
                fail("case expectation disagrees with the reference search");
        end
        if (trials != predicted_trials)
            fail($sformatf("%0d trials, expected %0d", trials, predicted_trials));
        for (int i = 0; i < predicted_trials && i < trials; i++)
            if (trial_code[i] != predicted_code[i])
                fail($sformatf("trial %0d at code %0d, expected %0d", i + 1, trial_code[i],
                                predicted_code[i]));

        if (user_ops > 0) exercise_user_port(user_ops);
        finish_case(name);
    endtask

    task automatic finish_case(input string name);
        string trial_list = "";
        for (int i = 0; i < trials && i < 8; i++) trial_list = {trial_list, $sformatf(" %0d", trial_code[i])};
        if (case_errors == 0) passed++;
        else                  failed++;
        $display("case %-30s %s  code %0d err %b done after %0d cycles, trials:%s",
                 name, case_errors == 0 ? "PASS" : "FAIL", code, cal_err, done_cycle, trial_list);
    endtask

    // Write and read through the user port
    task automatic exercise_user_port(input int count);
        logic [4:0] a;
        logic [7:0] d;
        logic       w;
        logic       e;
        logic [7:0] want;

        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++)
                shadow[r][c] = stored[r][c];

        for (int i = 0; i < count; i++) begin
            a = $urandom;
            d = $urandom;
            w = (i < 32) ? 1'b1 : logic'($urandom % 2);
            e = (i < 32) ? 1'b1 : logic'($urandom % 4 != 0);
            if (i < 32) a = i;

            @(negedge clk);
            addr = a;
            din  = d;
            we   = w;
            en   = e;

            @(posedge clk);
            #1;
            if (port_sel !== 1'b1 || port_row !== a[4:1] || port_col !== a[0] || port_acc !== e
                || port_wr !== w || port_wdata !== d)
                fail($sformatf("user port addr %0d we %b en %b latched select %b row %0d col %b acc %b wr %b",
                                a, w, e, port_sel, port_row, port_col, port_acc, port_wr));
            if (w && e)
                for (int b = 0; b < 8; b++) shadow[a[4:1]][2 * b + a[0]] = d[b];

            if (e && !w) begin
                for (int b = 0; b < 8; b++) want[b] = shadow[a[4:1]][2 * b + a[0]];
                #3;
                if (rdata !== want)
                    fail($sformatf("user read addr %0d gave %h, expected %h", a, rdata, want));
            end
        end

        @(negedge clk);
        en = 1'b0;
        we = 1'b0;
    endtask

    // Cases
    int weak_col;
    int seed;

    initial begin
        seed     = 20260;
        seed     = $urandom(seed);
        rst_n    = 1'b0;
        rdata    = 'x;
        checking = 1'b0;
        passed   = 0;
        failed   = 0;
        noise    = 1'b0;
        #1 checking = 1'b1;

        // Normal searches over row 15
        setup_array(5, 0);
        thr10[15][4] = 6;
        run_case("weakest at 6, lock 7", 15, 15, 0, 6, 7, 0, done_after(2, 0, 4), 96);

        // Raise ext_wl after calibration
        case_errors = 0;
        ext_wl      = 1'b1;
        exercise_user_port(64);
        finish_case("ext_wl after calibration");

        setup_array(0, 0);
        run_case("all at 0, lock 0", 15, 15, 0, 0, 0, 0, done_after(2, 0, 4), 0);

        setup_array(14, 1);
        thr10[15][4] = 15;
        run_case("weakest at 15", 15, 15, 0, 15, 15, 1, done_after(2, 0, 5), 0);

        setup_array(14, 0);
        thr01[15][4] = 3;
        thr10[15][4] = 16;
        run_case("nothing passes", 15, 15, 0, 16, 15, 1, done_after(2, 0, 5), 0);

        // Asymmetric cells
        setup_array(2, 0);
        thr01[15][4] = 3;
        thr10[15][4] = 9;
        run_case("01 below 10, 10 first", 15, 15, 0, 9, 10, 0, done_after(2, 0, 4), 0);

        setup_array(2, 0);
        thr01[15][5] = 3;
        thr10[15][5] = 9;
        run_case("01 below 10, 10 second", 15, 15, 0, 9, 10, 0, done_after(2, 0, 4), 0);

        setup_array(2, 0);
        thr01[15][4] = 9;
        thr10[15][4] = 3;
        run_case("10 below 01", 15, 15, 0, 9, 10, 0, done_after(2, 0, 4), 0);

        // The last ~P read is compared while the P writes start
        setup_array(2, 0);
        thr01[15][1] = 9;
        run_case("~P fails on the last word", 15, 15, 0, 9, 10, 0, done_after(2, 0, 4), 0);

        // Initial write retries
        setup_array(5, 0);
        thr01[15][0] = 6;
        flaky[15][2] = 1;
        flaky[15][3] = 1;
        run_case("initial write fails once", 15, 15, 0, 6, 7, 0, done_after(2, 2, 4), 0);

        setup_array(5, 0);
        flaky[15][3] = 2;
        run_case("initial write fails twice", 15, 15, 0, NONE, 15, 1, 2 + N_START + 3 + 6 + N_SETTLE, 0);

        // Unknown read data
        setup_array(2, 0);
        x_below[15][9] = 5;
        run_case("unknown read below 5", 15, 15, 0, 5, 6, 0, done_after(2, 0, 4), 0);

        // Rail coming up after release
        // The periphery performs the first write at edge N_START + 3 after release, so a rail that
        // comes up there is just in time and one that comes up a cycle later needs the retry.
        setup_array(5, 0);
        thr10[15][4] = 6;
        rail_start = RESET_CYCLES + N_START + 3;
        run_case("rail up at the first write", 15, 15, 0, 6, 7, 0, done_after(2, 0, 4), 0);

        setup_array(5, 0);
        thr10[15][4] = 6;
        rail_start = RESET_CYCLES + N_START + 4;
        run_case("rail up after the first write", 15, 15, 0, 6, 7, 0, done_after(2, 1, 4), 0);

        // Scopes
        setup_array(11, 1);
        thr10[3][11] = 12;
        run_case("whole array", 0, 15, 0, 12, 13, 0, done_after(32, 0, 4), 64);

        setup_array(4, 0);
        thr01[2][6] = 14;
        thr10[12][1] = 14;
        thr01[7][8] = 5;
        run_case("weak cells outside scope", 4, 9, 0, 5, 6, 0, done_after(12, 0, 4), 0);

        setup_array(3, 0);
        thr10[8][3] = 12;
        thr01[0][3] = 4;
        run_case("scope wraps past 15", 14, 1, 0, 4, 5, 0, done_after(8, 0, 4), 0);

        // Bypass
        setup_array(15, 0);
        run_case("ext_wl at release", 15, 15, 1, NONE, 15, 0, 3, 96);

        // Reset during a trial
        case_errors = 0;
        setup_array(5, 0);
        thr10[15][4] = 6;
        start_run(15, 15, 0);
        repeat (104) @(posedge clk);
        #3;
        if (acc !== 1'b1) fail("reset does not fall inside an access");
        rst_n = 1'b0;
        #0.5;
        if (out_vec !== {1'b0, 1'b0, 4'd15, 15'd0})
            fail($sformatf("asynchronous reset gave %b", out_vec));
        done_cycle = 0;
        finish_case("reset during a trial");
        run_case("search after that reset", 15, 15, 0, 6, 7, 0, done_after(2, 0, 4), 0);

        // Every outcome of the search
        for (int weakest = 0; weakest <= 16; weakest++) begin
            predict(weakest);
            setup_array(weakest > 0 ? weakest - 1 : 0, weakest % 2);
            weak_col = (5 * weakest) % 16;
            if (weakest % 2 == 0 || weakest == 16) begin
                if (checker_bit(15, weak_col)) thr10[15][weak_col] = weakest;
                else                           thr01[15][weak_col] = weakest;
            end else begin
                if (checker_bit(15, weak_col)) thr01[15][weak_col] = weakest;
                else                           thr10[15][weak_col] = weakest;
            end
            run_case($sformatf("sweep, weakest at %0d", weakest), 15, 15, 0, weakest,
                     predicted_lock, predicted_err,
                     done_after(2, 0, predicted_trials), 0);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "controller testbench failed");
        $finish;
    end

endmodule
