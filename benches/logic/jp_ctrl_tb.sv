// Jinpeak controller logic bench

`timescale 1ns / 1ps

module jp_ctrl_tb;

    localparam int PERIOD_NS = 50;
    localparam int CYCLE_LIMIT = 1_000_000;
    localparam int PRINT_LIMIT = 30;
    localparam int WAIT_LIMIT = 5000;
    localparam int FALL_CLOCKS = 20;
    localparam int NULL_LOW_CLOCKS = 18;

    localparam int VALID = 0, ARM = 1, RESET = 2, HOLD = 3, GATE = 4, RESTORE = 5, PD = 6;
    localparam int OFF_PHASE = 0, WAKE_PHASE = 1, RESET_PHASE = 2, TRACK_PHASE = 3,
        CLOSED_PHASE = 4, HOLD_PHASE = 5;

    string output_names[7] = '{"VALID", "ARM", "RESET", "HOLD", "GATE", "RESTORE", "PD"};
    string phase_names[6] = '{"OFF", "WAKE", "RESET", "TRACK", "CLOSED", "HOLD"};

    logic clk = 0;
    logic rst_n = 1;
    logic enable = 0;
    logic [7:0] hold_cycles = 8'd20;
    logic [9:0] wake_cycles = 10'd0;
    logic peak = 1;

    logic [6:0] seen;
    logic [6:0] expected;
    int model_phase;

    jp_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .hold_cycles(hold_cycles),
        .wake_cycles(wake_cycles),
        .peak(peak),
        .pd(seen[PD]),
        .restore(seen[RESTORE]),
        .gate(seen[GATE]),
        .hold(seen[HOLD]),
        .reset(seen[RESET]),
        .arm(seen[ARM]),
        .valid(seen[VALID])
    );

    jp_ctrl_model model (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .hold_cycles(hold_cycles),
        .wake_cycles(wake_cycles),
        .peak(peak),
        .pd(expected[PD]),
        .restore(expected[RESTORE]),
        .gate(expected[GATE]),
        .hold(expected[HOLD]),
        .reset(expected[RESET]),
        .arm(expected[ARM]),
        .valid(expected[VALID]),
        .phase(model_phase)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int cycle = 0;
    always @(posedge clk) cycle++;

    // Count the controller's own clock
    int gated_edges = 0;
    always @(posedge dut.gclk) gated_edges++;

    // Case bookkeeping
    string case_names[$];
    int case_checks[$];
    int case_failures[$];
    int current = -1;
    int printed = 0;

    task automatic begin_case(string name);
        case_names.push_back(name);
        case_checks.push_back(0);
        case_failures.push_back(0);
        current = case_names.size() - 1;
        printed = 0;
        $display("case %s: start", name);
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failures", case_names[current],
            case_checks[current], case_failures[current]);
    endtask

    function automatic void check(bit ok, string what);
        case_checks[current]++;
        if (ok) return;
        case_failures[current]++;
        printed++;
        if (printed <= PRINT_LIMIT)
            $display("FAIL %s cycle %0d: %s", case_names[current], cycle, what);
        else if (printed == PRINT_LIMIT + 1)
            $display("FAIL %s cycle %0d: further failures of this case are counted, not printed",
                case_names[current], cycle);
    endfunction

    // Comparator stand-in
    // PEAK is low while the gate is open and the shaper falls, during the null at the
    // start of track, and wherever a case forces it low
    int fall_start[$];
    int fall_end[$];
    int null_low = 0;
    bit forced_low = 0;
    int gate_age = 0;
    int peak_rose_at = -1;

    function automatic bit falling(int at);
        foreach (fall_start[i])
            if (at >= fall_start[i] && at < fall_end[i]) return 1;
        return 0;
    endfunction

    always @(negedge clk) begin
        bit low;
        gate_age = seen[GATE] === 1'b1 ? gate_age + 1 : 0;
        low = forced_low || (gate_age > 0 && (gate_age <= null_low || falling(cycle)));
        if (!low && peak === 1'b0) peak_rose_at = cycle;
        peak <= !low;
    end

    // Scoreboard
    // The outputs settle after the rising edge and are compared at the falling one.
    bit scoring = 0;
    logic [6:0] last_seen = '0;
    int rose_at[7] = '{-1, -1, -1, -1, -1, -1, -1};
    int fell_at[7] = '{-1, -1, -1, -1, -1, -1, -1};
    int rises[7] = '{0, 0, 0, 0, 0, 0, 0};
    int last_phase = 0;
    int dropped_from[$];

    always @(negedge clk) begin
        if (scoring) begin
            // Format a message only for a mismatch, which keeps the long sweeps fast
            if ($isunknown(seen))
                check(0, $sformatf("unknown output %b", seen));
            else
                case_checks[current]++;
            for (int i = 0; i < 7; i++)
                if (seen[i] !== expected[i])
                    check(0, $sformatf("%s is %b, model %b", output_names[i], seen[i], expected[i]));
                else
                    case_checks[current]++;
            for (int i = 0; i < 7; i++) begin
                if (seen[i] === 1'b1 && last_seen[i] !== 1'b1) begin
                    rose_at[i] = cycle;
                    rises[i]++;
                end
                if (seen[i] === 1'b0 && last_seen[i] === 1'b1) fell_at[i] = cycle;
            end
        end
        if (model_phase == OFF_PHASE && last_phase != OFF_PHASE && rst_n === 1'b1)
            dropped_from.push_back(last_phase);
        last_seen = seen;
        last_phase = model_phase;
    end

    // Stop a bench that hangs
    initial begin
        #(longint'(CYCLE_LIMIT) * PERIOD_NS);
        $display("FAIL bench: no end after %0d clocks", CYCLE_LIMIT);
        $fatal(1);
    end

    // Stimulus helpers
    // Inputs change 10 ns after a rising edge, away from both edges.
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #10;
    endtask

    task automatic settle_sample();
        @(negedge clk);
        #1;
    endtask

    task automatic await_rise(int which, string what, output bit found);
        int earlier;
        earlier = rises[which];
        found = 0;
        for (int i = 0; i < WAIT_LIMIT; i++) begin
            settle_sample();
            if (rises[which] != earlier) begin
                found = 1;
                break;
            end
        end
        check(found, $sformatf("no rise of %s while waiting for %s", output_names[which], what));
        @(posedge clk);
        #10;
    endtask

    task automatic await_fall(int which, string what, output bit found);
        found = 0;
        for (int i = 0; i < WAIT_LIMIT; i++) begin
            settle_sample();
            if (seen[which] === 1'b0) begin
                found = 1;
                break;
            end
        end
        check(found, $sformatf("no fall of %s while waiting for %s", output_names[which], what));
        @(posedge clk);
        #10;
    endtask

    task automatic await_peak_rise(int after);
        int waited;
        waited = 0;
        while (peak_rose_at < after && waited < WAIT_LIMIT) begin
            clocks(1);
            waited++;
        end
        check(peak_rose_at >= after, "no rise of PEAK");
    endtask

    task automatic quiet();
        enable = 0;
        forced_low = 0;
        null_low = 0;
        fall_start.delete();
        fall_end.delete();
        clocks(8);
    endtask

    task automatic power_up(int wake, int hold_setting, int null_clocks);
        quiet();
        wake_cycles = wake[9:0];
        hold_cycles = hold_setting[7:0];
        null_low = null_clocks;
        enable = 1;
    endtask

    task automatic add_fall(int from, int length);
        fall_start.push_back(from);
        fall_end.push_back(from + length);
    endtask

    function automatic int clamp(int value, int least, int most);
        if (value < least) return least;
        if (value > most) return most;
        return value;
    endfunction

    // Reset test
    task automatic reset_case();
        bit found;
        begin_case("reset");

        // Assert RST_N earlier the first clock edge
        #10 rst_n = 0;
        #1;
        check(!$isunknown(seen), $sformatf("unknown output %b right after RST_N falls", seen));
        check(seen === 7'b1000000, $sformatf("outputs %b right after RST_N falls", seen));
        scoring = 1;
        clocks(4);
        #7 rst_n = 1;

        // Stay powered down with ENABLE low
        clocks(40);
        check(gated_edges == 0, $sformatf("%0d gated clock edges in OFF", gated_edges));

        // Reset in track, then in hold
        power_up(0, 20, 0);
        await_rise(GATE, "track", found);
        clocks(60);
        rst_n = 0;
        #1;
        check(seen === 7'b1000000, $sformatf("outputs %b right after RST_N falls in track", seen));
        clocks(3);
        #7 rst_n = 1;
        await_rise(GATE, "track after reset", found);
        add_fall(cycle + 40, FALL_CLOCKS);
        await_rise(HOLD, "hold", found);
        clocks(2);
        rst_n = 0;
        #1;
        check(seen === 7'b1000000, $sformatf("outputs %b right after RST_N falls in hold", seen));
        clocks(2);
        #7 rst_n = 1;
        await_rise(GATE, "track after reset in hold", found);
        clocks(50);
        end_case();
    endtask

    // Clock gate
    task automatic clock_gate_case();
        int earlier;
        begin_case("clock_gate");
        quiet();
        earlier = gated_edges;
        clocks(100);
        check(gated_edges == earlier, $sformatf("%0d gated clock edges in OFF",
            gated_edges - earlier));

        // Raise ENABLE while CLK is high, then while it is low
        for (int low_phase = 0; low_phase < 2; low_phase++) begin
            if (low_phase) #20;
            enable = 1;
            earlier = gated_edges;
            repeat (10) @(posedge clk);
            #1;
            check(gated_edges - earlier == 10, $sformatf("%0d gated clock edges in the 10 clocks after ENABLE rose",
                gated_edges - earlier));
            clocks(30);
            enable = 0;
            clocks(6);
            check(seen === 7'b1000000, $sformatf("outputs %b after ENABLE fell", seen));
            earlier = gated_edges;
            clocks(100);
            check(gated_edges == earlier, $sformatf("%0d gated clock edges after ENABLE fell",
                gated_edges - earlier));
        end
        end_case();
    endtask

    // Wake-up length
    task automatic wake_case(int setting);
        bit found;
        int length;
        length = clamp(setting, 210, 800);
        begin_case($sformatf("wake_%0d", setting));
        power_up(setting, 20, NULL_LOW_CLOCKS);
        await_rise(GATE, "track", found);
        check(rose_at[RESET] - fell_at[PD] == length, $sformatf("RESET rose %0d clocks after PD fell, not %0d",
            rose_at[RESET] - fell_at[PD], length));
        check(rose_at[RESTORE] == fell_at[PD], "RESTORE did not rise with the fall of PD");
        check(fell_at[RESTORE] - rose_at[RESTORE] == 200, $sformatf("RESTORE lasted %0d clocks",
            fell_at[RESTORE] - rose_at[RESTORE]));
        check(fell_at[RESET] - rose_at[RESET] >= 80, $sformatf("first reset lasted %0d clocks",
            fell_at[RESET] - rose_at[RESET]));
        check(rose_at[GATE] == fell_at[RESET], "GATE did not open as RESET fell");
        clocks(100);
        end_case();
    endtask

    // Hold length
    task automatic hold_case(int setting);
        bit found;
        int length;
        length = clamp(setting, 5, 200);
        begin_case($sformatf("hold_%0d", setting));
        power_up(0, setting, NULL_LOW_CLOCKS);
        await_rise(GATE, "track", found);
        add_fall(cycle + 40, FALL_CLOCKS);
        await_rise(HOLD, "hold", found);
        await_fall(HOLD, "end of hold", found);
        check(fell_at[HOLD] - rose_at[HOLD] == length, $sformatf("HOLD lasted %0d clocks, not %0d",
            fell_at[HOLD] - rose_at[HOLD], length));
        check(rose_at[VALID] - rose_at[HOLD] == 3, $sformatf("VALID rose %0d clocks after HOLD",
            rose_at[VALID] - rose_at[HOLD]));
        check(fell_at[VALID] == fell_at[HOLD], "VALID did not fall with HOLD");
        check(fell_at[GATE] - peak_rose_at <= 3, $sformatf("GATE closed %0d clocks after PEAK rose",
            fell_at[GATE] - peak_rose_at));
        check(fell_at[GATE] < rose_at[HOLD], "HOLD rose before GATE fell");
        await_fall(RESET, "end of reset", found);
        check(fell_at[RESET] - peak_rose_at >= 80, $sformatf("reset ended %0d clocks after PEAK rose",
            fell_at[RESET] - peak_rose_at));
        clocks(40);
        end_case();
    endtask

    // Refresh of an idle track
    task automatic refresh_case();
        bit found;
        int opened, holds, arms;
        begin_case("refresh");
        power_up(0, 20, NULL_LOW_CLOCKS);
        await_rise(GATE, "track", found);
        holds = rises[HOLD];
        for (int i = 0; i < 3; i++) begin
            opened = rose_at[GATE];
            arms = rises[ARM];
            await_fall(GATE, "refresh", found);
            check(fell_at[GATE] - opened == 2000, $sformatf("idle track lasted %0d clocks",
                fell_at[GATE] - opened));
            check(rises[ARM] - arms == 1, $sformatf("%0d ARM pulses in one track", rises[ARM] - arms));
            await_rise(GATE, "track after refresh", found);
            check(fell_at[RESET] - rose_at[RESET] == 3, $sformatf("refresh reset lasted %0d clocks",
                fell_at[RESET] - rose_at[RESET]));
            check(rose_at[RESET] == fell_at[GATE], "RESET did not follow the gate");
        end
        check(rises[HOLD] == holds, "a hold in an idle track");
        end_case();
    endtask

    // PEAK low at track entry, released inside the blanking (R1) or after it
    task automatic entry_case(string name, int first, int last, bit from_reset);
        bit found;
        int holds;
        begin_case(name);
        for (int low = first; low <= last; low++) begin
            power_up(0, 20, from_reset ? 0 : low);
            if (from_reset) begin
                await_rise(RESET, "first reset", found);
                clocks(60);
                forced_low = 1;
            end
            await_rise(GATE, "track", found);
            holds = rises[HOLD];
            if (from_reset) begin
                clocks(low - 1);
                forced_low = 0;
            end else begin
                clocks(low + 2);
                null_low = 0;
            end
            clocks(150);
            if (low <= 24)
                check(rises[HOLD] == holds, $sformatf("a hold after PEAK low for %0d clocks at track entry",
                    low));
            if (low >= 28)
                check(rises[HOLD] == holds + 1, $sformatf("%0d holds after PEAK low for %0d clocks at track entry",
                    rises[HOLD] - holds, low));
        end
        end_case();
    endtask

    // A second fall while the gate is closed
    bit low_in_closed = 0;
    always @(negedge clk)
        if (model_phase == CLOSED_PHASE && !model.peak_seen) low_in_closed = 1;

    task automatic closed_fall_case();
        bit found;
        int holds;
        begin_case("closed_fall");
        low_in_closed = 0;
        power_up(0, 20, NULL_LOW_CLOCKS);
        await_rise(GATE, "track", found);
        for (int delay = 0; delay <= 26; delay++) begin
            holds = rises[HOLD];
            add_fall(cycle + 40, FALL_CLOCKS);
            await_peak_rise(cycle + 40);
            clocks(delay);
            forced_low = 1;
            clocks(2);
            forced_low = 0;
            await_rise(GATE, "track after hold", found);
            check(rises[HOLD] == holds + 1, $sformatf("%0d holds after a fall %0d clocks into the closed gate",
                rises[HOLD] - holds, delay));
            check(fell_at[HOLD] - rose_at[HOLD] == 20, $sformatf("HOLD lasted %0d clocks after a fall %0d clocks into the closed gate",
                fell_at[HOLD] - rose_at[HOLD], delay));
        end
        check(low_in_closed, "PEAK never reached the controller low in CLOSED");
        end_case();
    endtask

    // ENABLE low in every phase
    task automatic enable_case();
        bit found;
        bit covered[6];
        int earlier;

        begin_case("enable_drop");
        dropped_from.delete();

        // In OFF, earlier the synchroniser has passed ENABLE on
        for (int width = 1; width <= 2; width++) begin
            quiet();
            check(model_phase == OFF_PHASE, "not in OFF earlier the ENABLE pulse");
            enable = 1;
            clocks(width);
            covered[OFF_PHASE] |= model_phase == OFF_PHASE;
            enable = 0;
            clocks(8);
        end

        // In WAKE, RESET, TRACK and HOLD
        for (int target = WAKE_PHASE; target <= HOLD_PHASE; target++) begin
            if (target == CLOSED_PHASE) continue;
            power_up(0, 20, NULL_LOW_CLOCKS);
            case (target)
                WAKE_PHASE: clocks(50);
                RESET_PHASE: begin
                    await_rise(RESET, "first reset", found);
                    clocks(10);
                end
                TRACK_PHASE: begin
                    await_rise(GATE, "track", found);
                    clocks(100);
                end
                HOLD_PHASE: begin
                    await_rise(GATE, "track", found);
                    add_fall(cycle + 40, FALL_CLOCKS);
                    await_rise(HOLD, "hold", found);
                    clocks(5);
                end
            endcase
            enable = 0;
            clocks(6);
            check(seen === 7'b1000000, $sformatf("outputs %b after ENABLE fell in %s", seen,
                phase_names[target]));
            earlier = gated_edges;
            clocks(50);
            check(gated_edges == earlier, "gated clock runs after ENABLE fell");
        end

        // Around the close of the gate, which takes CLOSED
        for (int delay = 0; delay <= 3; delay++) begin
            power_up(0, 20, NULL_LOW_CLOCKS);
            await_rise(GATE, "track", found);
            add_fall(cycle + 40, FALL_CLOCKS);
            await_peak_rise(cycle + 40);
            clocks(delay);
            enable = 0;
            clocks(6);
            check(seen === 7'b1000000, $sformatf("outputs %b after ENABLE fell %0d clocks after PEAK rose",
                seen, delay));
        end

        foreach (dropped_from[i]) covered[dropped_from[i]] = 1;
        for (int phase = OFF_PHASE; phase <= HOLD_PHASE; phase++)
            check(covered[phase], $sformatf("ENABLE never fell in %s", phase_names[phase]));
        end_case();
    endtask

    // Pulse arrival swept across the refresh
    task automatic refresh_sweep_case();
        bit found;
        int opened, holds, caught, first_lost, last_lost;
        begin_case("refresh_sweep");
        caught = 0;
        first_lost = 1 << 20;
        last_lost = -(1 << 20);
        for (int offset = -30; offset <= 45; offset++) begin
            power_up(0, 20, NULL_LOW_CLOCKS);
            await_rise(GATE, "track", found);
            opened = rose_at[GATE];
            holds = rises[HOLD];
            add_fall(opened + 2000 + offset, FALL_CLOCKS);
            while (cycle < opened + 2000 + offset + FALL_CLOCKS + 120)
                clocks(1);
            if (rises[HOLD] > holds) begin
                caught++;
            end else begin
                first_lost = offset < first_lost ? offset : first_lost;
                last_lost = offset > last_lost ? offset : last_lost;
            end
            check(rises[HOLD] - holds <= 1, $sformatf("%0d holds for one pulse", rises[HOLD] - holds));
            if (offset <= -25 || offset >= 35)
                check(rises[HOLD] - holds == 1, $sformatf("pulse %0d clocks from the refresh lost", offset));
        end
        $display("case refresh_sweep: %0d of 76 arrivals from -30 to 45 clocks about the refresh caught, lost from %0d to %0d",
            caught, first_lost, last_lost);
        end_case();
    endtask

    // Second pulse swept across the reset after a hold
    task automatic reset_sweep_case();
        bit found;
        int closed, holds, caught, first_caught;
        begin_case("reset_sweep");
        caught = 0;
        first_caught = -1;
        for (int delay = 1; delay <= 140; delay++) begin
            power_up(0, 20, NULL_LOW_CLOCKS);
            await_rise(GATE, "track", found);
            holds = rises[HOLD];
            add_fall(cycle + 40, FALL_CLOCKS);
            await_fall(GATE, "first pulse", found);
            closed = fell_at[GATE];
            add_fall(closed + delay, FALL_CLOCKS);
            while (cycle < closed + delay + FALL_CLOCKS + 120)
                clocks(1);
            check(rises[HOLD] - holds >= 1, "first pulse not held");
            check(rises[HOLD] - holds <= 2, $sformatf("%0d holds for two pulses", rises[HOLD] - holds));
            if (rises[HOLD] - holds == 2) begin
                caught++;
                if (first_caught < 0) first_caught = delay;
            end
            if (delay + FALL_CLOCKS <= 80)
                check(rises[HOLD] - holds == 1, $sformatf("second pulse %0d clocks after the close held", delay));
            if (delay >= 115)
                check(rises[HOLD] - holds == 2, $sformatf("second pulse %0d clocks after the close lost", delay));
        end
        $display("case reset_sweep: %0d of 140 second pulses from 1 to 140 clocks after the close caught, the first at %0d",
            caught, first_caught);
        end_case();
    endtask

    // A fall longer than the track counter
    task automatic long_fall_case();
        bit found;
        int arms, holds;
        begin_case("long_fall");
        power_up(0, 20, NULL_LOW_CLOCKS);
        await_rise(GATE, "track", found);
        arms = rises[ARM];
        holds = rises[HOLD];
        add_fall(cycle + 40, 2200);
        await_rise(HOLD, "hold", found);
        check(rises[ARM] - arms == 1, $sformatf("%0d ARM pulses in one track", rises[ARM] - arms));
        check(rises[HOLD] - holds == 1, "no single hold after the long fall");
        check(fell_at[GATE] - peak_rose_at <= 3, $sformatf("GATE closed %0d clocks after PEAK rose",
            fell_at[GATE] - peak_rose_at));
        clocks(100);
        end_case();
    endtask

    // Listed misses
    string miss_names[$];
    string miss_reasons[$];

    task automatic read_misses(string path);
        int handle, count;
        string line, name, reason;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("FAIL bench: cannot read the list of misses %s", path);
            $fatal(1);
        end
        while ($fgets(line, handle)) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%s", name);
            if (count != 1) continue;
            count = $sscanf(line, "%s %s", name, reason);
            if (count != 2) begin
                $display("FAIL bench: the listed miss %s gives no reason", name);
                $fatal(1);
            end
            line = line.substr(name.len(), line.len() - 1);
            while (line.len() > 0 && (line[0] == " " || line[0] == "\t"))
                line = line.substr(1, line.len() - 1);
            miss_names.push_back(name);
            miss_reasons.push_back(line);
        end
        $fclose(handle);
    endtask

    function automatic int find_miss(string name);
        foreach (miss_names[i])
            if (miss_names[i] == name) return i;
        return -1;
    endfunction

    // Programmed lengths, with both edges of each clamp
    int wake_settings[10] = '{0, 209, 210, 211, 399, 400, 799, 800, 801, 1023};
    int hold_settings[9] = '{0, 1, 4, 5, 6, 199, 200, 201, 255};

    // Run every case and report
    initial begin
        string path;
        int failures, index;
        bit known;

        if (!$value$plusargs("misses=%s", path)) path = "benches/logic/misses.txt";
        read_misses(path);

        reset_case();
        clock_gate_case();
        foreach (wake_settings[i]) wake_case(wake_settings[i]);
        foreach (hold_settings[i]) hold_case(hold_settings[i]);
        refresh_case();
        entry_case("entry_low", 1, 24, 0);
        entry_case("blank_end_low", 25, 40, 0);
        entry_case("reset_fall", 1, 40, 1);
        closed_fall_case();
        enable_case();
        refresh_sweep_case();
        reset_sweep_case();
        long_fall_case();

        // A listed miss must name a case and still fail
        failures = 0;
        foreach (case_names[i]) begin
            index = find_miss(case_names[i]);
            if (index < 0)
                failures += case_failures[i];
            else if (case_failures[i] == 0) begin
                $display("FAIL %s: listed as a miss but passes", case_names[i]);
                failures++;
            end
        end
        foreach (miss_names[i]) begin
            known = 0;
            foreach (case_names[j]) known |= case_names[j] == miss_names[i];
            if (!known) begin
                $display("FAIL %s: listed as a miss but no such case", miss_names[i]);
                failures++;
            end else begin
                foreach (case_names[j])
                    if (case_names[j] == miss_names[i])
                        $display("miss %s: %0d failures, %s", miss_names[i], case_failures[j],
                            miss_reasons[i]);
            end
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
