// Self-checking testbench of tally_fsm around a behavioural array and comparator.

`timescale 1ns / 1ps

module tally_fsm_tb;

    localparam real PERIOD = 62.5;
    localparam int  SEQUENCE_RESULTS = 1 + 256 * 8;
    localparam int  ENTRY_CYCLES = 40;
    localparam int  ENTRY_STEP_UNITS = 16;

    typedef enum int { ANALOG, ALL_ONES, ALL_ZEROS, ALTERNATE } pattern_t;

    // DUT
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        mode = 1'b0;
    logic [1:0]  reps = 2'd0;
    logic        cmp_p = 1'b0;
    logic        cmp_n = 1'b0;
    logic        sample;
    logic        cmp_clk;
    logic [10:0] dn_p;
    logic [10:0] dn_n;
    logic [15:0] row;
    logic [15:0] col;
    logic [7:0]  cofdn_p;
    logic [7:0]  cofdn_n;
    logic        tp_rst;
    logic        br_rst;
    logic [14:0] dout;
    logic        valid;

    tally_fsm dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // COMPARATOR AND ARRAY MODEL
    // Convert mode works in LSB at the top plates, authenticate mode in C_OF
    // steps. Both are noise-free, so the decision is the sign alone. In
    // convert mode the comparator can be given a threshold for each of the
    // first six decisions, as its offset moves with the falling common mode.
    pattern_t pattern = ANALOG;
    real      threshold_lsb[1:12];     // convert mode, LSB at the top plates
    real      drift_lsb[] = '{3.7, -4.4, 8.3, -8.6, 5.2, -2.9};
    int       convert_fire = 0;
    real      offset_steps = 0.0;      // authenticate offset, C_OF steps at P
    real      mismatch[256];           // pair mismatch, C_OF steps at P
    real      input_lsb[$];            // inputs for the coming conversions
    real      held_lsb = 0.0;
    int       fire_count = 0;
    integer   seed = 20261222;
    real      edge_levels[] = '{0.5, -0.5, 0.95, -0.95, 1.5, 255.5, 256.5, -255.5, -256.5,
                                511.5, -511.5, 511.05, -511.95, 512.5, -512.5, 519.7, -519.7,
                                600.3, -600.3, 1000.7, -1000.7};

    function automatic int code_of(input logic [7:0] cofdn);
        return int'(~cofdn);
    endfunction

    function automatic int one_hot_index(input logic [15:0] lines);
        for (int i = 0; i < 16; i++)
            if (lines[i]) return i;
        return -1;
    endfunction

    function automatic bit pattern_decision(input int index);
        case (pattern)
            ALL_ONES:  return 1'b1;
            ALL_ZEROS: return 1'b0;
            default:   return index % 2 == 0;
        endcase
    endfunction

    function automatic bit auth_decision(input int code_p, input int code_n, input int unit);
        return offset_steps + mismatch[unit] + code_p - code_n > 0.0;
    endfunction

    function automatic int step_weight(input int line);
        case (line)
            4:       return 8;
            0:       return 1;
            default: return line > 4 ? 1 << (line - 2) : 1 << (line - 1);
        endcase
    endfunction

    function automatic bit convert_decision(input int index);
        real level;
        level = held_lsb;
        for (int line = 10; line >= 0; line--)
            level -= step_weight(line) * (int'(dn_p[line]) - int'(dn_n[line]));
        return level > threshold_lsb[index];
    endfunction

    // A reset on the clock edge can pulse sample low for zero time, so the
    // input is held only once sample has stayed low for a nanosecond. A
    // sequence also drops sample, after its tracking cycle has lowered every
    // bottom plate.
    always @(negedge sample) begin
        #1;
        if (sample === 1'b0 && dn_p === '0 && dn_n === '0) begin
            held_lsb = (input_lsb.size() > 0) ? input_lsb.pop_front() : 0.5;
            convert_fire = 0;
            expect_code(held_lsb);
        end
    end

    // TIMING AT A FIRING
    // The resets and the sampling switches must be open when the comparator
    // fires, and the unit and C_OF lines must have settled for a cycle. In
    // authenticate mode those lines must also move after the resets open, or
    // the plates are held at 0 V while the unit and the code rise.
    realtime select_change = 0.0;
    realtime reset_open = 0.0;

    always @(row or col or cofdn_p or cofdn_n)
        select_change = $realtime;

    always @(negedge tp_rst or negedge br_rst)
        reset_open = $realtime;

    always @(posedge cmp_clk) begin
        if (tp_rst !== 1'b0 || br_rst !== 1'b0 || sample !== 1'b0)
            fail($sformatf("firing with tp_rst %b, br_rst %b, sample %b", tp_rst, br_rst, sample));
        if ($realtime - select_change < PERIOD)
            fail($sformatf("row, col or cofdn changed %0.1f ns before a firing", $realtime - select_change));
        if (row !== 16'd0 && select_change <= reset_open)
            fail("unit or code applied before the plate resets opened");
    end

    always @(posedge cmp_clk) begin
        bit decision;
        #2;
        if (row == 16'd0) begin
            convert_fire = convert_fire + 1;
            if (convert_fire > 12) fail("more than twelve decisions in a conversion");
            decision = convert_decision(convert_fire > 12 ? 12 : convert_fire);
        end else begin
            if (dn_p !== '1 || dn_n !== '1)
                fail("a bottom plate of the array is not low in authenticate mode");
            if (pattern != ANALOG) begin
                decision = pattern_decision(fire_count);
                fire_count = fire_count + 1;
            end else
                decision = auth_decision(code_of(cofdn_p), code_of(cofdn_n),
                                         16 * one_hot_index(row) + one_hot_index(col));
        end
        cmp_p = decision;
        cmp_n = !decision;
    end

    always @(negedge cmp_clk) begin
        #1;
        cmp_p = 1'b0;
        cmp_n = 1'b0;
    end

    // SEQUENCE ENTRY
    // The array's bottom plates must fall while sample holds the top plates,
    // by at most 16 units a side on any edge, and the C_OF plates must not
    // move. An MSB unit is at vref when its side is not switched down, or
    // when its column is selected and its row is selected or no row is.
    int          entries = 0;
    int          entry_edges = 0;
    int          entry_largest = 0;
    int          units_before[2];
    logic [15:0] col_before;
    logic        dn_msb_before[2];

    function automatic int units_high(input logic [10:0] dn);
        int high;
        int rows;
        int columns;
        rows = $countones(row);
        columns = $countones(col);
        high = 0;
        if (!dn[10]) high = 256;
        else high = columns * (rows == 0 ? 16 : rows);
        for (int line = 9; line >= 0; line--)
            if (!dn[line]) high += step_weight(line);
        return high;
    endfunction

    always @(posedge clk) begin
        int units_now[2];
        #1;
        units_now[0] = units_high(dn_p);
        units_now[1] = units_high(dn_n);
        if (entry_edges > 0) begin
            entry_edges++;
            if (row === 16'd1 && col === 16'd1) begin
                if (entry_edges != ENTRY_CYCLES + 3)
                    fail($sformatf("first unit selected %0d edges into the entry, expected %0d",
                                   entry_edges, ENTRY_CYCLES + 3));
                entry_edges = 0;
            end else begin
                for (int side = 0; side < 2; side++) begin
                    int fall;
                    fall = units_before[side] - units_now[side];
                    if (fall > entry_largest) entry_largest = fall;
                    if (fall > ENTRY_STEP_UNITS || fall < -ENTRY_STEP_UNITS)
                        fail($sformatf("entry edge %0d moved %0d units on side %0d", entry_edges, fall, side));
                    if (units_now[side] > 0 && sample !== 1'b1)
                        fail($sformatf("sample fell with %0d units still at vref", units_now[side]));
                end
                if ((dn_p[10] && !dn_msb_before[0] || dn_n[10] && !dn_msb_before[1]) && col !== col_before)
                    fail("an MSB line rose on the edge that moved the columns");
                if (cofdn_p !== 8'hff || cofdn_n !== 8'hff)
                    fail("C_OF plates moved during the entry");
                if (tp_rst === 1'b1 && sample !== 1'b0)
                    fail("plate reset closed while sampling");
                if (valid === 1'b1)
                    fail("result during the entry");
            end
        end else if (row === 16'hffff && col === 16'hffff && sample === 1'b1 && units_now[0] == 520) begin
            entries++;
            entry_edges = 1;
            if (br_rst !== 1'b1 || tp_rst !== 1'b0)
                fail("sequence entry without the bridge reset closed or with the plate reset closed");
        end
        units_before[0] = units_now[0];
        units_before[1] = units_now[1];
        col_before = col;
        dn_msb_before[0] = dn_p[10];
        dn_msb_before[1] = dn_n[10];
    end

    always @(posedge cmp_clk)
        if (entry_edges > 0)
            fail($sformatf("firing %0d edges into the entry", entry_edges));

    // EXPECTED RESULTS
    int          failures = 0;
    int          results = 0;
    logic [14:0] expected[$];
    string       expected_tag[$];
    int          sequence_left = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    function automatic void expect_code(input real level);
        int code;
        code = $floor(level) + 512;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        expected.push_back(15'(code));
        expected_tag.push_back($sformatf("code for %0.3f LSB", level));
    endfunction

    function automatic int clamp_code(input int code);
        return code < 0 ? 0 : (code > 255 ? 255 : code);
    endfunction

    // The reference follows the readout as specified: the sign at zero codes,
    // an 8-bit search on the opposing bank with majority votes, then eight
    // counts a pair.
    function automatic int count_ones(input int repeats, input int code_p, input int code_n,
                                      input int unit, input int first);
        int ones;
        ones = 0;
        for (int r = 0; r < repeats; r++)
            if (pattern == ANALOG) ones += auth_decision(code_p, code_n, unit);
            else                   ones += pattern_decision(first + r);
        return ones;
    endfunction

    function automatic void expect_sequence(input int repeats, input int limit);
        int index;
        int ones;
        int side;
        int null_code;
        int code_p;
        int code_n;
        int opposing;
        int other;
        int pushed;

        index = 0;
        ones = count_ones(repeats, 0, 0, 0, index);
        index += repeats;
        side = 2 * ones > repeats;

        null_code = 0;
        for (int b = 7; b >= 0; b--) begin
            int trial;
            trial = null_code | (1 << b);
            code_p = side ? 0 : trial;
            code_n = side ? trial : 0;
            ones = count_ones(repeats, code_p, code_n, 0, index);
            index += repeats;
            if ((2 * ones > repeats) == side) null_code = trial;
        end
        expected.push_back(15'(side * 256 + null_code));
        expected_tag.push_back("null and side");
        pushed = 1;

        for (int pair = 0; pair < 256 && pushed < limit; pair++)
            for (int step = 0; step < 8 && pushed < limit; step++) begin
                opposing = (step < 4) ? clamp_code(null_code - 1 + step) : clamp_code(null_code + 2);
                other    = (step < 4) ? 0 : step - 4;
                code_p   = side ? other : opposing;
                code_n   = side ? opposing : other;
                ones = count_ones(repeats, code_p, code_n, pair, index);
                index += repeats;
                expected.push_back(15'(ones));
                expected_tag.push_back($sformatf("count of pair %0d step %0d", pair, step));
                pushed++;
            end
    endfunction

    // A sequence starts on the first plate reset after a conversion or after
    // the end of the previous sequence.
    int sequence_limit = SEQUENCE_RESULTS;

    always @(posedge tp_rst)
        if (sequence_left == 0) begin
            fire_count = 0;
            sequence_left = SEQUENCE_RESULTS;
            expect_sequence(1 << (reps == 0 ? 0 : 8 + 2 * reps), sequence_limit);
        end

    always @(negedge clk)
        if (valid) begin
            results++;
            if (sequence_left > 0) sequence_left--;
            if (expected.size() == 0)
                fail($sformatf("unexpected result %0d", dout));
            else begin
                logic [14:0] want;
                string       tag;
                want = expected.pop_front();
                tag  = expected_tag.pop_front();
                if (dout !== want) fail($sformatf("%s: got %0d, expected %0d", tag, dout, want));
            end
        end

    // CONTROL
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic apply_reset(input real delay_ns);
        #(delay_ns);
        rst_n = 1'b0;
        expected.delete();
        expected_tag.delete();
        sequence_left = 0;
        cycles(3);
        entry_edges = 0;
        if ({sample, cmp_clk, dn_p, dn_n, row, col, cofdn_p, cofdn_n, tp_rst, br_rst, dout, valid}
            !== {1'b1, 55'd0, 16'hffff, 18'd0})
            fail("outputs in reset are not sample and cofdn high and all else low");
        #(PERIOD * 0.37);
        rst_n = 1'b1;
    endtask

    // Called just after rst_n rises. Two edges release the synchronizer and
    // the third must start the sequence from tracking: the bridge reset closes
    // there with every row and column selected, and the MSB lines fall on the
    // fourth with every column still at vref. The entry then lowers the plates,
    // sample falls on edge 41 and the plate reset closes on edge 42.
    task automatic check_start(input string what);
        for (int edge_count = 1; edge_count <= ENTRY_CYCLES + 2; edge_count++) begin
            logic [4:0] seen;
            logic [4:0] want;
            @(posedge clk);
            #1;
            seen = {sample, tp_rst, br_rst, row === 16'hffff, dn_p[10] && dn_n[10]};
            want = {edge_count < ENTRY_CYCLES + 1, edge_count >= ENTRY_CYCLES + 2, edge_count >= 3,
                    edge_count >= 3 && edge_count <= ENTRY_CYCLES - 3, edge_count >= 4};
            if (seen !== want)
                fail($sformatf("%s: edge %0d after the release gave sample, tp_rst, br_rst, rows, MSB lines %b, expected %b",
                               what, edge_count, seen, want));
        end
        if (cofdn_p !== 8'hff || cofdn_n !== 8'hff || dn_p !== '1 || dn_n !== '1)
            fail($sformatf("%s: plates not all low at the end of the entry", what));
    endtask

    task automatic wait_drained(input int limit_cycles, input string what);
        int waited;
        waited = 0;
        while (expected.size() > 0 && waited < limit_cycles) begin
            @(posedge clk);
            waited++;
        end
        if (expected.size() > 0) fail($sformatf("%s: %0d results missing", what, expected.size()));
    endtask

    task automatic convert_levels(input int count, input string what);
        for (int i = 0; i < count; i++) begin
            int  whole;
            int  fraction;
            real level;
            whole = $random(seed) % 600;
            fraction = $random(seed) % 1000;
            level = whole + 0.05 + 0.9 * (fraction < 0 ? -fraction : fraction) / 1000.0;
            input_lsb.push_back(level);
        end
        cycles(16 * (input_lsb.size() + 2));
        wait_drained(64, what);
    endtask

    task automatic run_sequence(input pattern_t kind, input real offset, input logic [1:0] repeat_code,
                                input int limit, input string what);
        pattern = kind;
        offset_steps = offset;
        reps = repeat_code;
        sequence_limit = limit;
        @(negedge clk);
        mode = 1'b1;
        wait (tp_rst);
        mode = 1'b0;
        @(negedge clk);
        wait_drained(4 * (1 << (repeat_code == 0 ? 0 : 8 + 2 * repeat_code)) * (limit + 9) + 64, what);
        if (limit < SEQUENCE_RESULTS) apply_reset(PERIOD * 1.3);
        else cycles(40);
        pattern = ANALOG;
        sequence_limit = SEQUENCE_RESULTS;
    endtask

    // TESTS
    initial begin
        for (int i = 0; i < 256; i++)
            mismatch[i] = (((i * 73 + 11) % 17) - 8) * 0.13;
        for (int j = 1; j <= 12; j++)
            threshold_lsb[j] = 0.0;

        cycles(2);
        #(PERIOD * 0.21);
        rst_n = 1'b1;

        // Conversion codes, with the ends of the range
        foreach (edge_levels[i]) input_lsb.push_back(edge_levels[i]);
        convert_levels(200, "conversions");

        // Thresholds of the first six decisions off by up to 8.6 LSB, which the
        // second 8-unit step must absorb without a code error
        for (int j = 1; j <= 6; j++)
            threshold_lsb[j] = drift_lsb[j - 1];
        foreach (edge_levels[i]) input_lsb.push_back(edge_levels[i]);
        convert_levels(200, "conversions with moving thresholds");
        for (int j = 1; j <= 6; j++)
            threshold_lsb[j] = 0.0;

        // Authenticate, both offset signs, then the clamped ends of the bank
        run_sequence(ANALOG, 37.4, 2'd0, SEQUENCE_RESULTS, "sequence with positive offset");
        convert_levels(5, "conversions after a sequence");
        run_sequence(ANALOG, -80.7, 2'd0, SEQUENCE_RESULTS, "sequence with negative offset");
        run_sequence(ANALOG, 0.5, 2'd0, 40, "null at code 0");
        run_sequence(ANALOG, 254.2, 2'd0, 40, "null at code 254");
        run_sequence(ANALOG, 400.2, 2'd0, 40, "null at code 255");
        run_sequence(ANALOG, -400.2, 2'd0, 40, "null at code 255 on P");
        run_sequence(ANALOG, -12.3, 2'd1, 3, "R = 1024");
        run_sequence(ANALOG, 12.3, 2'd2, 3, "R = 4096");

        // Counts at R = 1 and R = 16384
        run_sequence(ALL_ONES, 0.0, 2'd0, 20, "all ones, R = 1");
        run_sequence(ALL_ZEROS, 0.0, 2'd0, 20, "all zeros, R = 1");
        run_sequence(ALTERNATE, 0.0, 2'd0, 20, "alternate, R = 1");
        run_sequence(ALL_ONES, 0.0, 2'd3, 3, "all ones, R = 16384");
        run_sequence(ALL_ZEROS, 0.0, 2'd3, 3, "all zeros, R = 16384");
        run_sequence(ALTERNATE, 0.0, 2'd3, 3, "half counts, R = 16384");
        convert_levels(5, "conversions after the counts");

        // Mode raised in the middle of a conversion
        reps = 2'd0;
        input_lsb.push_back(123.4);
        @(negedge sample);
        cycles(5);
        mode = 1'b1;
        offset_steps = -5.6;
        wait (tp_rst);
        mode = 1'b0;
        @(negedge clk);
        wait_drained(4 * (SEQUENCE_RESULTS + 9) + 64, "sequence after a mode change");
        convert_levels(4, "conversions after a mode change");

        // Mode dropped in the middle of a sequence: the sequence runs to its end
        offset_steps = 20.1;
        @(negedge clk);
        mode = 1'b1;
        wait (tp_rst);
        cycles(4 * 300);
        mode = 1'b0;
        wait_drained(4 * (SEQUENCE_RESULTS + 9) + 64, "sequence with mode dropped");
        convert_levels(4, "conversions after the sequence");

        // Reset in the middle of conversions and of a sequence
        for (int i = 0; i < 12; i++) begin
            input_lsb.push_back(-250.6 + 40.3 * i);
            apply_reset(PERIOD * (2.3 + 1.37 * i));
            convert_levels(3, $sformatf("conversions after reset %0d", i));
        end
        @(negedge clk);
        mode = 1'b1;
        offset_steps = 3.3;
        wait (tp_rst);
        cycles(4 * 51 + 2);
        apply_reset(7.0);
        mode = 1'b0;
        convert_levels(4, "conversions after a reset in a sequence");

        // Reset in a sequence with mode held high: the sequence starts again on
        // the first edge after the synchronizer releases, with no conversion
        mode = 1'b1;
        offset_steps = -44.4;
        wait (tp_rst);
        cycles(4 * 30 + 1);
        apply_reset(11.0);
        check_start("sequence after a reset with mode high");
        mode = 1'b0;
        @(negedge clk);
        wait_drained(4 * (SEQUENCE_RESULTS + 9) + 64, "sequence after a reset with mode high");
        convert_levels(3, "conversions after that sequence");

        // Release with mode high from a conversion, at R = 1024
        input_lsb.push_back(-310.2);
        @(negedge sample);
        cycles(6);
        mode = 1'b1;
        offset_steps = 61.8;
        reps = 2'd1;
        sequence_limit = 3;
        apply_reset(PERIOD * 0.6);
        check_start("sequence after a reset in a conversion");
        mode = 1'b0;
        @(negedge clk);
        wait_drained(4 * 1024 * (3 + 9) + 64, "sequence after a reset in a conversion");
        reps = 2'd0;
        apply_reset(PERIOD * 1.3);
        sequence_limit = SEQUENCE_RESULTS;
        convert_levels(3, "final conversions");

        if (results < 2 * SEQUENCE_RESULTS) fail($sformatf("only %0d results seen", results));
        if (entries < 20) fail($sformatf("only %0d sequence entries seen", entries));
        if (entry_largest != ENTRY_STEP_UNITS) fail($sformatf("largest entry step %0d units", entry_largest));
        $display("results checked: %0d, sequence entries checked: %0d", results, entries);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 16 * 500000);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
