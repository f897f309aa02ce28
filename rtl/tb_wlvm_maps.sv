// WLVM threshold-map testbench

`timescale 1ns/1ps

module tb_wlvm_maps;

    localparam int  N_START     = 4;
    localparam int  N_SETTLE    = 40;
    localparam int  MAX_MAPS    = 512;
    localparam int  MAP_WORDS   = 512;
    localparam int  TIMEOUT     = 4000;
    localparam int  RESET_HOLD  = 100;
    localparam int  USER_OPS    = 24;
    localparam real PERIOD_NS   = 10.0;
    localparam real BASE_MV     = 600.0;
    localparam real STEP_MV     = 25.0;
    localparam real TOP_MV      = 975.0;
    localparam real PIN_MV      = 1000.0;

    // The rail follows each code with a 70 ns time constant, which brings the search's largest
    // step (code 15 to 7, 200 mV) within 0.6 mV by the first access after the N_SETTLE wait.
    localparam real TAU_NS      = 70.0;

    // The maps give thresholds in whole millivolts and none on a level, so a residue under 1 mV
    // cannot change a write.
    localparam real RESIDUE_MV  = 1.0;

    // The regulator starts with reset, which is held for 1 us, so the rail is settled at code 15
    // long before release.
    localparam int  START_EARLY = RESET_HOLD;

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

    assign in_vec = {rdata, scope_hi, scope_lo, ext_wl, rst_n, clk};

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

    always #(PERIOD_NS / 2) clk = ~clk;

    // Map files
    logic [15:0] map_thresholds [0:MAX_MAPS * MAP_WORDS - 1];
    logic [15:0] map_expected   [0:MAX_MAPS * 5];

    // Array model
    // thr[r][c][d] is the rail level in mV that a write of d into the cell needs. A read of a
    // cell returns unknown data while the rail is below its unknown_below level.
    int   thr    [0:15][0:15][0:1];
    int   unknown_below [0:15][0:15];
    logic q      [0:15][0:15];
    logic shadow [0:15][0:15];

    // Port latches and mux
    logic       port_sel;
    logic [3:0] port_row;
    logic       port_col;
    logic [7:0] port_wdata;
    logic       port_wr;
    logic       port_acc;

    // Rail model
    real  rail;
    real  target_last;
    real  alpha;
    bit   regulator_on;
    bit   powering_up;
    int   powered;
    int   start_cycle;

    // Bench counts
    int checks;
    int failures;
    string case_name;

    // Run record
    int   since_release;
    int   search_accesses;
    int   trial_code [0:7];
    int   trials;
    bit   done_seen;
    int   done_cycle;
    logic [3:0] done_code;
    logic done_err;
    bit   noise;
    int   run_lo;
    int   run_hi;
    real  release_rail;
    real  first_init_rail;
    real  retry_rail;
    int   init_writes;
    int   first_init_cycle;

    // Monitor findings, each the first message of its kind in a run
    string found_unknown;
    string found_scope;
    string found_data;
    string found_unsettled;
    string found_moved;
    string found_port;
    string found_busy;
    string found_refused;
    string found_read;

    // Expected outcome of a run
    int   want_code;
    logic want_err;
    int   want_trial [0:7];
    int   want_trials;
    int   want_done;
    bit   want_settled;

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", case_name, message);
        end
    endtask

    task automatic note(inout string found, input string message);
        if (found == "") found = $sformatf("%s (cycle %0d)", message, since_release);
    endtask

    function automatic real level_mv(input logic [3:0] c);
        return BASE_MV + STEP_MV * c;
    endfunction

    function automatic logic checker_bit(input int r, input int c);
        return ((r + c) % 2) != 0;
    endfunction

    function automatic bit in_scope(input int r);
        return r >= run_lo && r <= run_hi;
    endfunction

    // Write one cell
    // A cell takes the new value only if the rail reaches its threshold for that direction.
    task automatic write_cell(input int r, input int c, input logic value);
        if (q[r][c] !== value && rail >= thr[r][c][value]) q[r][c] = value;
    endtask

    // Step rail, periphery, monitors and array each cycle
    always @(posedge clk) begin
        logic [4:0] addr_edge;
        logic [7:0] din_edge;
        logic       we_edge;
        logic       en_edge;
        logic [7:0] read_bits;
        logic       pattern_bit;
        real        target;
        int         c;

        // Close the port latches on the values in front of the edge
        addr_edge = addr;
        din_edge  = din;
        we_edge   = we;
        en_edge   = en;
        port_sel  = cal_done;
        if (port_sel === 1'b1) begin
            port_row   = addr_edge[4:1];
            port_col   = addr_edge[0];
            port_wdata = din_edge;
            port_wr    = we_edge;
            port_acc   = en_edge;
        end else begin
            port_row   = row;
            port_col   = col;
            port_wdata = wdata;
            port_wr    = wr;
            port_acc   = acc;
        end
        #1;

        // Move the rail toward the level of the last cycle
        powered++;
        if (!rst_n) since_release = 0;
        else        since_release++;
        if (powering_up && powered >= start_cycle) begin
            regulator_on = 1'b1;
            powering_up  = 1'b0;
        end
        if (ext_wl === 1'b1) begin
            rail   = PIN_MV;
            target = PIN_MV;
        end else begin
            rail   = rail + alpha * (target_last - rail);
            target = regulator_on ? level_mv(code) : 0.0;
        end
        target_last = target;
        if (rst_n && since_release == 1) release_rail = rail;

        if (rst_n && $isunknown(out_vec)) note(found_unknown, $sformatf("unknown output %b", out_vec));

        // Check search accesses as the periphery performs them
        if (rst_n && port_sel !== 1'b1 && port_acc === 1'b1) begin
            search_accesses++;
            pattern_bit = checker_bit(port_row, port_col);
            if (!in_scope(port_row))
                note(found_scope, $sformatf("search access to row %0d", port_row));
            if (port_wr && port_wdata !== {8{pattern_bit}} && port_wdata !== {8{~pattern_bit}})
                note(found_data, $sformatf("search wrote %h to row %0d col %0d", port_wdata, port_row, port_col));
            if (ext_wl !== 1'b1 && (rail - level_mv(code) >= RESIDUE_MV || level_mv(code) - rail >= RESIDUE_MV))
                note(found_unsettled, $sformatf("access on a rail of %.2f mV at code %0d", rail, code));
            if (port_wr && port_wdata === {8{~pattern_bit}} && port_row == run_lo && port_col == 1'b0) begin
                if (trials < 8) trial_code[trials] = code;
                trials++;
            end
            if (port_wr && trials == 0 && port_row == run_lo && port_col == 1'b0) begin
                if (init_writes == 0) begin
                    first_init_rail  = rail;
                    first_init_cycle = since_release;
                end else if (init_writes == 1) begin
                    retry_rail = rail;
                end
                init_writes++;
            end
        end

        // Check the lock, the idle controller and the user port after it
        if (rst_n && cal_done === 1'b1) begin
            if (!done_seen) begin
                done_seen  = 1'b1;
                done_cycle = since_release;
                done_code  = code;
                done_err   = cal_err;
            end else begin
                if (code !== done_code || cal_err !== done_err)
                    note(found_moved, $sformatf("code %0d err %b after a lock at %0d err %b",
                                                code, cal_err, done_code, done_err));
                if (acc !== 1'b0 || wr !== 1'b0)
                    note(found_busy, $sformatf("controller acc %b wr %b after CAL_DONE", acc, wr));
                if (port_sel !== 1'b1 || port_acc !== en_edge || port_wr !== we_edge || port_row !== addr_edge[4:1]
                    || port_col !== addr_edge[0] || port_wdata !== din_edge)
                    note(found_port, $sformatf("pins addr %0d din %h we %b en %b latched as select %b row %0d col %b wdata %h wr %b acc %b",
                                               addr_edge, din_edge, we_edge, en_edge, port_sel, port_row,
                                               port_col, port_wdata, port_wr, port_acc));
            end
        end
        if (rst_n && done_seen && cal_done !== 1'b1)
            note(found_moved, "cal_done fell");

        // Access the array
        if (port_acc === 1'b1) begin
            for (int b = 0; b < 8; b++) begin
                c = 2 * b + port_col;
                if (port_wr) write_cell(port_row, c, port_wdata[b]);
                else         read_bits[b] = (rail < unknown_below[port_row][c]) ? 1'bx : q[port_row][c];
            end
            if (!port_wr) begin
                #2;
                rdata = read_bits;
            end
        end
    end

    // Drive user pins during the search
    always @(negedge clk)
        if (noise) begin
            addr = $urandom;
            din  = $urandom;
            we   = $urandom;
            en   = $urandom;
        end

    // Fill the array
    function automatic int off_level(input int mv);
        if (mv >= BASE_MV && mv <= TOP_MV && (mv - 600) % 25 == 0) return mv + 1;
        return mv;
    endfunction

    task automatic fill(input int low_mv, input int high_mv);
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++) begin
                unknown_below[r][c] = 0;
                for (int d = 0; d < 2; d++)
                    thr[r][c][d] = off_level(low_mv + $urandom % (high_mv - low_mv + 1));
            end
    endtask

    task automatic power_up_state();
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++)
                q[r][c] = ($urandom % 2) != 0;
    endtask

    // Set one cell by the direction of the pattern
    task automatic set_cell(input int r, input int c, input int pattern_mv, input int inverse_mv);
        logic p = checker_bit(r, c);
        thr[r][c][p]  = pattern_mv;
        thr[r][c][!p] = inverse_mv;
    endtask

    // Lock for a weakest threshold
    task automatic lock_for(input int weakest, output int lock, output logic error);
        int passing = 16;
        for (int k = 15; k >= 0; k--)
            if (level_mv(k) >= weakest) passing = k;
        lock  = (passing == 0) ? 0 : (passing >= 15) ? 15 : passing + 1;
        error = passing >= 15;
    endtask

    // Predict the search from the array and the scope
    task automatic predict(input logic external);
        int   weakest = 0;
        int   passing = 16;
        int   words;
        int   lo = 0;
        int   hi = 15;
        int   mid;
        int   fail_word = -1;
        bit   passed_any = 0;
        logic p;

        for (int r = run_lo; r <= run_hi; r++)
            for (int c = 0; c < 16; c++) begin
                if (unknown_below[r][c] > weakest) weakest = unknown_below[r][c];
                for (int d = 0; d < 2; d++)
                    if (thr[r][c][d] > weakest) weakest = thr[r][c][d];
            end
        for (int k = 15; k >= 0; k--)
            if (level_mv(k) >= weakest) passing = k;
        words = 2 * (run_hi - run_lo + 1);

        // Find the first word whose pattern write fails at code 15
        for (int w = 0; w < words && fail_word < 0; w++)
            for (int b = 0; b < 8; b++) begin
                p = checker_bit(run_lo + w / 2, 2 * b + w % 2);
                if (q[run_lo + w / 2][2 * b + w % 2] !== p && thr[run_lo + w / 2][2 * b + w % 2][p] > TOP_MV)
                    fail_word = w;
            end

        want_trials  = 0;
        want_settled = 1'b1;
        if (external) begin
            want_code = 15;
            want_err  = 1'b0;
            want_done = 3;
        end else if (fail_word >= 0) begin
            want_code = 15;
            want_err  = 1'b1;
            want_done = 2 + N_START + 3 * fail_word + 6 + N_SETTLE;
        end else begin
            for (int i = 0; i < 4; i++) begin
                mid = (lo + hi) / 2;
                want_trial[want_trials++] = mid;
                if (mid >= passing) begin
                    hi = mid;
                    passed_any = 1;
                end else begin
                    lo = mid + 1;
                end
            end
            if (!passed_any) want_trial[want_trials++] = 15;
            want_code = (passing == 0) ? 0 : (passing >= 15) ? 15 : passing + 1;
            want_err  = passing >= 15;
            want_done = 2 + N_START + 3 * words + want_trials * (N_SETTLE + 4 * words + 1) + N_SETTLE;
        end
    endtask

    // Reset, predict and release
    // At power-up the regulator starts early cycles before release.
    task automatic begin_run(input string name, input int lo, input int hi, input logic external,
                             input bit power_up, input int early);
        case_name = name;
        @(negedge clk);
        rst_n    = 1'b0;
        noise    = 1'b0;
        ext_wl   = external;
        scope_lo = lo;
        scope_hi = hi;
        run_lo   = lo;
        run_hi   = hi;
        addr     = '0;
        din      = '0;
        we       = 1'b0;
        en       = 1'b0;
        if (power_up) begin
            rail         = 0.0;
            target_last  = 0.0;
            regulator_on = 1'b0;
            powering_up  = 1'b1;
            powered      = 0;
            start_cycle  = RESET_HOLD - early;
            rdata        = 'x;
        end
        #0.5;
        check(code === 4'd15 && cal_done === 1'b0 && cal_err === 1'b0 && acc === 1'b0 && wr === 1'b0,
              $sformatf("outputs in reset %b", out_vec));
        repeat (RESET_HOLD) @(negedge clk);

        search_accesses = 0;
        trials          = 0;
        init_writes     = 0;
        done_seen       = 1'b0;
        done_cycle      = 0;
        found_unknown   = "";
        found_scope     = "";
        found_data      = "";
        found_unsettled = "";
        found_moved     = "";
        found_port      = "";
        found_busy      = "";
        found_refused   = "";
        found_read      = "";
        predict(external);
        rst_n = 1'b1;
        noise = 1'b1;
    endtask

    // Wait for the lock and check the search
    task automatic end_run(input int user_ops);
        string trial_list = "";
        string want_list  = "";
        bit    same_trials;

        for (int i = 0; i < TIMEOUT && !done_seen; i++) @(negedge clk);
        noise = 1'b0;
        en    = 1'b0;
        we    = 1'b0;

        check(done_seen, "cal_done never rose");
        check(code === want_code[3:0], $sformatf("lock %0d, expected %0d", code, want_code));
        check(cal_err === want_err, $sformatf("cal_err %b, expected %b", cal_err, want_err));
        check(done_cycle == want_done, $sformatf("cal_done after %0d cycles, expected %0d", done_cycle, want_done));

        same_trials = trials == want_trials;
        for (int i = 0; i < trials && i < 8; i++) trial_list = {trial_list, $sformatf(" %0d", trial_code[i])};
        for (int i = 0; i < want_trials; i++) begin
            want_list = {want_list, $sformatf(" %0d", want_trial[i])};
            if (i < trials && trial_code[i] != want_trial[i]) same_trials = 0;
        end
        check(same_trials, $sformatf("trials at codes%s, expected%s", trial_list, want_list));
        if (ext_wl === 1'b1) check(search_accesses == 0, $sformatf("%0d search accesses with EXT_WL high", search_accesses));

        check(found_scope == "", found_scope);
        check(found_data == "", found_data);
        if (want_settled) check(found_unsettled == "", found_unsettled);
        else              check(found_unsettled != "", "no search access on an unsettled rail, which the case needs");

        if (user_ops > 0) user_test(user_ops);
        close_run();
    endtask

    // Check what the monitors found in the run
    task automatic close_run();
        check(found_unknown == "", found_unknown);
        check(found_moved == "", found_moved);
        check(found_port == "", found_port);
        check(found_busy == "", found_busy);
        check(found_refused == "", found_refused);
        check(found_read == "", found_read);
        found_unknown = "";
        found_moved   = "";
        found_port    = "";
        found_busy    = "";
        found_refused = "";
        found_read    = "";
    endtask

    // Write and read through the user port
    task automatic user_test(input int count);
        logic [4:0] a;
        logic [7:0] d;
        logic       w;
        logic       e;
        logic [7:0] want;
        int         r;
        int         c;

        for (int i = 0; i < 16; i++)
            for (int j = 0; j < 16; j++)
                shadow[i][j] = q[i][j];

        for (int i = 0; i < count; i++) begin
            a = $urandom;
            d = $urandom;
            w = (i < count / 2) ? ($urandom % 4 != 0) : ($urandom % 2 != 0);
            e = ($urandom % 4 != 0);

            @(negedge clk);
            addr = a;
            din  = d;
            we   = w;
            en   = e;
            @(negedge clk);
            addr = $urandom;
            din  = $urandom;
            we   = 1'b0;
            en   = 1'b0;

            // Follow the write in the shadow array
            r = a[4:1];
            if (w && e)
                for (int b = 0; b < 8; b++) begin
                    c = 2 * b + a[0];
                    if (shadow[r][c] !== d[b]) begin
                        if (rail >= thr[r][c][d[b]]) begin
                            shadow[r][c] = d[b];
                        end else if (in_scope(r) && !want_err && ext_wl !== 1'b1) begin
                            note(found_refused, $sformatf("row %0d col %0d needs %0d mV, rail %.1f mV at code %0d",
                                                          r, c, thr[r][c][d[b]], rail, code));
                        end
                    end
                end

            if (e && !w) begin
                for (int b = 0; b < 8; b++) want[b] = shadow[r][2 * b + a[0]];
                if (rdata !== want)
                    note(found_read, $sformatf("user read of address %0d gave %h, expected %h", a, rdata, want));
            end
        end
    endtask

    // Run one map from the files
    task automatic run_map(input int index);
        int   base = index * MAP_WORDS;
        int   lo;
        int   hi;
        int   file_weakest;
        int   file_code;
        logic file_err;
        int   weakest = 0;
        int   own_code;
        logic own_err;
        logic [15:0] word;
        bit   known = 1;

        case_name = $sformatf("map %0d", index);
        for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++)
                for (int d = 0; d < 2; d++) begin
                    unknown_below[r][c] = 0;
                    word = map_thresholds[base + 32 * r + 2 * c + d];
                    if ($isunknown(word)) known = 0;
                    thr[r][c][d] = word;
                end
        for (int k = 1; k <= 5; k++) begin
            word = map_expected[5 * index + k];
            if ($isunknown(word)) known = 0;
        end
        lo           = map_expected[1 + 5 * index];
        hi           = map_expected[2 + 5 * index];
        file_weakest = map_expected[3 + 5 * index];
        file_code    = map_expected[4 + 5 * index];
        file_err     = map_expected[5 + 5 * index];
        check(known, "map incomplete in the files");

        power_up_state();
        begin_run(case_name, lo, hi, 1'b0, 1'b1, START_EARLY);
        for (int r = lo; r <= hi; r++)
            for (int c = 0; c < 16; c++)
                for (int d = 0; d < 2; d++)
                    if (thr[r][c][d] > weakest) weakest = thr[r][c][d];
        lock_for(weakest, own_code, own_err);
        check(weakest == file_weakest && own_code == file_code && own_err == file_err,
              $sformatf("file gives weakest %0d mV, code %0d, err %b; the bench finds %0d mV, code %0d, err %b",
                        file_weakest, file_code, file_err, weakest, own_code, own_err));
        end_run(USER_OPS);
    endtask

    // Summarise one directed case
    task automatic report(input int prior_failures);
        string trial_list = "";
        for (int i = 0; i < trials && i < 8; i++) trial_list = {trial_list, $sformatf(" %0d", trial_code[i])};
        $display("case %-40s %s  code %0d err %b done after %0d cycles, trials:%s",
                 case_name, failures == prior_failures ? "ok  " : "FAIL", code, cal_err, done_cycle, trial_list);
    endtask

    // Cases
    string thresholds_path;
    string expected_path;
    int    map_count;
    int    prior_failures;
    int    seed;
    int    lock_counts [0:16];

    initial begin
        seed = 20264;
        seed = $urandom(seed);

        checks       = 0;
        failures     = 0;
        alpha        = 1.0 - $exp(-PERIOD_NS / TAU_NS);
        rail         = 0.0;
        target_last  = 0.0;
        regulator_on = 1'b0;
        powering_up  = 1'b0;
        powered      = 0;
        noise        = 1'b0;
        rst_n        = 1'b0;
        ext_wl       = 1'b0;
        scope_lo     = 4'd0;
        scope_hi     = 4'd15;
        addr         = '0;
        din          = '0;
        we           = 1'b0;
        en           = 1'b0;
        rdata        = 'x;

        if (!$value$plusargs("thresholds=%s", thresholds_path)) thresholds_path = "tests/cases/maps_thresholds.hex";
        if (!$value$plusargs("expected=%s", expected_path))     expected_path   = "tests/cases/maps_expected.hex";

        // Threshold maps
        $readmemh(expected_path, map_expected);
        case_name = "map files";
        map_count = map_expected[0];
        check(!$isunknown(map_expected[0]) && map_count > 0 && map_count <= MAX_MAPS,
              $sformatf("no map count in %s", expected_path));
        if ($isunknown(map_expected[0]) || map_count > MAX_MAPS) map_count = 0;
        if (map_count > 0) $readmemh(thresholds_path, map_thresholds, 0, map_count * MAP_WORDS - 1);
        for (int k = 0; k <= 16; k++) lock_counts[k] = 0;
        prior_failures = failures;
        for (int m = 0; m < map_count; m++) begin
            run_map(m);
            lock_counts[cal_err ? 16 : code]++;
            if ((m + 1) % 50 == 0 || m + 1 == map_count)
                $display("maps %0d of %0d run, %0d failed checks so far", m + 1, map_count, failures - prior_failures);
        end
        $display("locks of the maps (code 0 to 15, then CAL_ERR): %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 lock_counts[0], lock_counts[1], lock_counts[2], lock_counts[3], lock_counts[4],
                 lock_counts[5], lock_counts[6], lock_counts[7], lock_counts[8], lock_counts[9],
                 lock_counts[10], lock_counts[11], lock_counts[12], lock_counts[13], lock_counts[14],
                 lock_counts[15], lock_counts[16]);

        // Every cell passes at code 0
        prior_failures = failures;
        fill(400, 599);
        power_up_state();
        begin_run("every cell passes at code 0", 0, 15, 1'b0, 1'b1, START_EARLY);
        check(want_code == 0 && want_trials == 4, "case setup");
        end_run(32);
        report(prior_failures);

        // Top code fails in the inverse direction
        prior_failures = failures;
        fill(500, 700);
        set_cell(9, 4, 700, 990);
        power_up_state();
        begin_run("cell needs 990 mV, top code fails", 0, 15, 1'b0, 1'b1, START_EARLY);
        check(want_code == 15 && want_err && want_trials == 5, "case setup");
        end_run(0);
        report(prior_failures);

        // Weakest cell passes only at code 15
        prior_failures = failures;
        fill(500, 700);
        set_cell(3, 10, 700, 962);
        power_up_state();
        begin_run("weakest at 962 mV, c* = 15", 0, 15, 1'b0, 1'b1, START_EARLY);
        check(want_code == 15 && want_err && want_trials == 5, "case setup");
        end_run(0);
        report(prior_failures);

        // Nothing passes, the initial write included
        prior_failures = failures;
        fill(500, 700);
        set_cell(5, 7, 1100, 1100);
        power_up_state();
        q[5][7] = !checker_bit(5, 7);
        begin_run("nothing passes, initial write fails", 0, 15, 1'b0, 1'b1, START_EARLY);
        check(want_code == 15 && want_err && want_trials == 0 && want_done == 2 + N_START + 33 + 6 + N_SETTLE,
              "case setup");
        end_run(0);
        report(prior_failures);

        // Reset in the middle of a search
        prior_failures = failures;
        fill(500, 700);
        set_cell(11, 6, 744, 610);
        power_up_state();
        begin_run("reset during the second trial", 0, 15, 1'b0, 1'b1, START_EARLY);
        repeat (350) @(posedge clk);
        #3;
        check(acc === 1'b1 && trials == 2, $sformatf("reset falls outside the second trial (acc %b, trial %0d)", acc, trials));
        rst_n = 1'b0;
        #0.5;
        check(out_vec === {1'b0, 1'b0, 4'd15, 15'd0}, $sformatf("asynchronous reset gave %b", out_vec));
        close_run();
        report(prior_failures);

        prior_failures = failures;
        begin_run("search after that reset", 0, 15, 1'b0, 1'b0, 0);
        check(want_code == 7 && !want_err, "case setup");
        end_run(32);
        report(prior_failures);

        // Unknown read data must fail a trial
        prior_failures = failures;
        fill(500, 650);
        unknown_below[8][5] = 705;
        power_up_state();
        begin_run("cell reads unknown below 705 mV", 0, 15, 1'b0, 1'b1, START_EARLY);
        check(want_code == 6 && !want_err, "case setup");
        end_run(32);
        report(prior_failures);

        // EXT_WL at reset
        prior_failures = failures;
        fill(500, 700);
        power_up_state();
        begin_run("EXT_WL high at reset", 0, 15, 1'b1, 1'b1, START_EARLY);
        end_run(64);
        check(rail == PIN_MV, "rail not on the pin");
        report(prior_failures);

        // EXT_WL raised after the lock
        // The controller reads EXT_WL only at release, so the lock, CAL_DONE and the port must hold.
        prior_failures = failures;
        fill(500, 700);
        set_cell(2, 9, 700, 812);
        power_up_state();
        begin_run("EXT_WL raised after the lock", 0, 15, 1'b0, 1'b1, START_EARLY);
        end_run(0);
        ext_wl = 1'b1;
        user_test(64);
        ext_wl = 1'b0;
        repeat (N_SETTLE) @(negedge clk);
        user_test(64);
        close_run();
        check(code === 4'd10 && cal_done === 1'b1 && cal_err === 1'b0, "lock lost after EXT_WL");
        report(prior_failures);

        // Scopes
        prior_failures = failures;
        fill(500, 700);
        set_cell(2, 6, 1100, 1100);
        set_cell(12, 1, 1100, 1100);
        set_cell(7, 8, 610, 740);
        power_up_state();
        begin_run("weak cells outside rows 4 to 9", 4, 9, 1'b0, 1'b1, START_EARLY);
        check(want_code == 7 && !want_err, "case setup");
        end_run(64);
        report(prior_failures);

        prior_failures = failures;
        fill(500, 700);
        set_cell(6, 13, 820, 700);
        set_cell(5, 2, 900, 900);
        set_cell(7, 3, 900, 900);
        power_up_state();
        begin_run("scope of row 6 alone", 6, 6, 1'b0, 1'b1, START_EARLY);
        check(want_code == 10 && !want_err, "case setup");
        end_run(32);
        report(prior_failures);

        prior_failures = failures;
        fill(500, 700);
        set_cell(15, 15, 700, 870);
        set_cell(14, 15, 1000, 1000);
        set_cell(14, 0, 1000, 1000);
        power_up_state();
        begin_run("scope of rows 15 to 15", 15, 15, 1'b0, 1'b1, START_EARLY);
        check(want_code == 12 && !want_err, "case setup");
        end_run(32);
        report(prior_failures);

        prior_failures = failures;
        fill(500, 640);
        set_cell(0, 1, 655, 610);
        set_cell(1, 1, 950, 950);
        power_up_state();
        begin_run("scope of rows 0 to 0", 0, 0, 1'b0, 1'b1, START_EARLY);
        check(want_code == 4 && !want_err, "case setup");
        end_run(32);
        report(prior_failures);

        // Rail still rising at release
        // The regulator starts 44 cycles before release, so the rail is 1.6 mV short of code 15 at
        // release and within 1 mV of it at the first write. The cell needs 948 mV to take the
        // pattern, so a write made before the rail is up fails it.
        prior_failures = failures;
        fill(500, 700);
        set_cell(0, 0, 948, 700);
        power_up_state();
        q[0][0] = 1'b1;
        begin_run("rail still rising at release", 0, 15, 1'b0, 1'b1, 44);
        check(want_code == 15 && !want_err, "case setup");
        end_run(0);
        check(release_rail < TOP_MV - RESIDUE_MV, $sformatf("rail already settled at release (%.2f mV)", release_rail));
        check(init_writes == 1, $sformatf("%0d initial writes of the first word", init_writes));
        $display("  rail %.2f mV at release, first initial write at cycle %0d on %.2f mV", release_rail,
                 first_init_cycle, first_init_rail);
        report(prior_failures);

        // Regulator late at power-up
        // The regulator starts only 14 cycles before release and the rail reaches about 926 mV by
        // the first write. The write and its retry fail, and the controller raises CAL_ERR.
        prior_failures = failures;
        fill(500, 700);
        set_cell(0, 0, 948, 700);
        power_up_state();
        q[0][0] = 1'b1;
        begin_run("regulator late, CAL_ERR", 0, 15, 1'b0, 1'b1, 14);
        want_code    = 15;
        want_err     = 1'b1;
        want_trials  = 0;
        want_done    = 2 + N_START + 6 + N_SETTLE;
        want_settled = 1'b0;
        end_run(0);
        check(init_writes == 2 && first_init_rail < 948.0 && retry_rail < 948.0,
              $sformatf("%0d initial writes, on %.2f and %.2f mV", init_writes, first_init_rail, retry_rail));
        $display("  initial write on %.2f mV, retry on %.2f mV", first_init_rail, retry_rail);
        report(prior_failures);

        // The retry lands once the rail has crossed the threshold
        prior_failures = failures;
        fill(500, 700);
        set_cell(0, 0, 931, 700);
        power_up_state();
        q[0][0] = 1'b1;
        begin_run("regulator late, retry", 0, 15, 1'b0, 1'b1, 14);
        want_done    = want_done + 3;
        want_settled = 1'b0;
        end_run(0);
        check(init_writes == 2 && first_init_rail < 931.0 && retry_rail >= 931.0,
              $sformatf("%0d initial writes, on %.2f and %.2f mV", init_writes, first_init_rail, retry_rail));
        $display("  initial write on %.2f mV, retry on %.2f mV", first_init_rail, retry_rail);
        report(prior_failures);

        // User port after CAL_DONE
        prior_failures = failures;
        fill(550, 800);
        power_up_state();
        begin_run("user port, 600 operations", 0, 15, 1'b0, 1'b1, START_EARLY);
        end_run(600);
        report(prior_failures);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
