// Conversion and authentication sequencer of teak-tally.

`timescale 1ns / 1ps

module tally_fsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,       // 0 convert, 1 authenticate
    input  logic [1:0]  reps,       // R = 1, 1024, 4096, 16384
    input  logic        cmp_p,
    input  logic        cmp_n,      // unused, decisions read cmp_p
    output logic        sample,
    output logic        cmp_clk,
    output logic [10:0] dn_p,       // 10 to 0: MSB array, 128, 64, 32, 16, 8, 8, 4, 2, 1, dummy
    output logic [10:0] dn_n,
    output logic [15:0] row,
    output logic [15:0] col,
    output logic [7:0]  cofdn_p,
    output logic [7:0]  cofdn_n,
    output logic        tp_rst,
    output logic        br_rst,
    output logic [14:0] dout,
    output logic        valid
);

    typedef enum logic [1:0] {
        SIGN    = 2'd0,
        SEARCH  = 2'd1,
        WINDOWS = 2'd2
    } stage_t;

    // RESET SYNCHRONIZER
    // The pair shares the authenticate registers' clock gate, which closes
    // once the pair has released, so its flip-flops see no edge while
    // converting. It wakes again through its own asynchronous clear. start
    // takes mode on the release edge and holds the gate open for one more
    // edge, on which a sequence begins at once when mode was high.
    logic [1:0] sync;
    logic       start;
    logic       rst_sync_n;
    logic       sync_open;
    logic       clk_auth;

    assign sync_open = !sync[1] || start;

    always_ff @(posedge clk_auth or negedge rst_n)
        if (!rst_n) begin
            sync  <= 2'b00;
            start <= 1'b0;
        end else if (sync_open) begin
            sync  <= {sync[0], 1'b1};
            start <= sync[0] && !sync[1] && mode;
        end

    assign rst_sync_n = sync[1];

    // SEQUENCE COUNTER
    logic [3:0] cycle;
    logic [1:0] phase;
    logic       auth_on;
    logic       mode_next;          // mode of the next conversion or sequence
    logic       auth_next;
    logic       sequence_last;
    logic       boundary;
    logic       pre_boundary;
    logic       entering;           // first cycles of a sequence, no decision
    logic [5:0] entry_step;         // cycle of the entry, 0 the tracking cycle

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)  cycle <= 4'd0;
        else if (start)   cycle <= 4'd0;
        else if (auth_on) cycle <= {2'b00, cycle[1:0] + 2'd1};
        else              cycle <= cycle + 4'd1;

    assign phase        = cycle[1:0];
    assign auth_next    = mode_next || start;
    assign boundary     = auth_on ? (sequence_last && phase == 2'd3) : (cycle == 4'd15 || start);
    assign pre_boundary = auth_on ? (sequence_last && phase == 2'd2) : (cycle == 4'd14);

    // SEQUENCE ENTRY
    // A sequence lowers the array's bottom plates 16 units a side at a time
    // while the sampling switches hold the top plates at the input, so that
    // each edge moves a top plate by about 45 mV and the input recovers before
    // the next. Every row is selected and the MSB units fall a column an edge.
    // The 128, 64, 32 and 16-unit lines each fall on the edge on which MSB
    // columns rise by their count less one column, and the lines of 8 and
    // fewer units fall last. The rows are released on the next edge, sampling
    // ends three edges later, the plate resets close on the edge after that,
    // and the entry ends with phase 3 after 40 cycles.
    localparam logic [5:0] ENTRY_LOWERED = 6'd33;
    localparam logic [5:0] ENTRY_ROWS    = 6'd34;
    localparam logic [5:0] ENTRY_HOLD    = 6'd37;
    localparam logic [5:0] ENTRY_RESET   = 6'd38;
    localparam logic [5:0] ENTRY_LAST    = 6'd39;

    logic [5:0]  entry_units;        // sixteens of units lowered after this edge
    logic [2:0]  entry_lines;        // lines of 128, 64, 32 and 16 units lowered
    logic [4:0]  entry_low_columns;
    logic [15:0] entry_columns;
    logic [10:0] entry_dn;

    assign entry_units = (entry_step > ENTRY_LOWERED) ? ENTRY_LOWERED : entry_step;

    always_comb begin
        if (entry_units <= 6'd16)      entry_lines = 3'd0;
        else if (entry_units <= 6'd24) entry_lines = 3'd1;
        else if (entry_units <= 6'd28) entry_lines = 3'd2;
        else if (entry_units <= 6'd30) entry_lines = 3'd3;
        else                           entry_lines = 3'd4;

        case (entry_lines)
            3'd0:    entry_low_columns = 5'(entry_units);
            3'd1:    entry_low_columns = 5'(entry_units - 6'd8);
            3'd2:    entry_low_columns = 5'(entry_units - 6'd12);
            3'd3:    entry_low_columns = 5'(entry_units - 6'd14);
            default: entry_low_columns = 5'd16;
        endcase
    end

    assign entry_columns = (entry_low_columns >= 5'd16) ? 16'd0 : 16'hffff << entry_low_columns;
    assign entry_dn      = {1'b1,
                            entry_lines >= 3'd1, entry_lines >= 3'd2, entry_lines >= 3'd3, entry_lines >= 3'd4,
                            {2{entry_units >= 6'd32}},
                            {4{entry_units >= ENTRY_LOWERED}}};

    // TRACKING AND BRIDGE RESET
    // The bridge reset follows sample in convert mode, one edge late after the
    // release so that it stays low in reset. A sequence begins with a tracking
    // cycle and keeps sample high while the entry lowers the bottom plates.
    logic clk_track;

    tally_clock_gate gate_track (.clk(clk),
                                 .enable(boundary || auth_on || cycle == 4'd2 || (sample && !br_rst)),
                                 .gated(clk_track));

    always_ff @(posedge clk_track or negedge rst_sync_n)
        if (!rst_sync_n) begin
            sample <= 1'b1;
            br_rst <= 1'b0;
        end else if (boundary) begin
            sample <= 1'b1;
            br_rst <= 1'b1;
        end else if (!auth_on) begin
            if (cycle == 4'd2) begin
                sample <= 1'b0;
                br_rst <= 1'b0;
            end else
                br_rst <= sample;
        end else if (entering) begin
            if (entry_step == ENTRY_HOLD) sample <= 1'b0;
        end else if (phase == 2'd0)
            br_rst <= 1'b0;
        else if (phase == 2'd3)
            br_rst <= 1'b1;

    // BOTTOM-PLATE LINES
    // Step j's two lines take {cmp_p, !cmp_p} on the edge that starts cycle
    // 3 + j and clear on the edge that starts cycle 15. In a sequence the
    // lines follow the entry and are cleared at its end.
    // The lines sit in three banks behind their own clock gates, and the P
    // lines are the decisions that the code adder reads.
    logic [11:1] decision;
    logic        convert_run;
    logic        convert_clear;
    logic        auth_edge;
    logic [2:0]  bank_enable;
    logic [2:0]  clk_bank;

    // Held off until the synchronizer releases, whose edge would otherwise
    // clock all three banks.
    assign convert_run    = rst_sync_n && !auth_on;
    assign convert_clear  = convert_run && cycle == 4'd14;
    assign auth_edge      = auth_on && (boundary || entering);
    assign bank_enable[0] = auth_edge || convert_clear || (convert_run && cycle >= 4'd3 && cycle <= 4'd6);
    assign bank_enable[1] = auth_edge || convert_clear || (convert_run && cycle >= 4'd7 && cycle <= 4'd10);
    assign bank_enable[2] = auth_edge || convert_clear || (convert_run && cycle >= 4'd11 && cycle <= 4'd13);

    tally_clock_gate gate_early (.clk(clk), .enable(bank_enable[0]), .gated(clk_bank[0]));
    tally_clock_gate gate_middle (.clk(clk), .enable(bank_enable[1]), .gated(clk_bank[1]));
    tally_clock_gate gate_late (.clk(clk), .enable(bank_enable[2]), .gated(clk_bank[2]));

    always_ff @(posedge clk_bank[0] or negedge rst_sync_n)
        if (!rst_sync_n) begin
            dn_p[10:7] <= 4'd0;
            dn_n[10:7] <= 4'd0;
        end else if (boundary || convert_clear) begin
            dn_p[10:7] <= 4'd0;
            dn_n[10:7] <= 4'd0;
        end else if (auth_on) begin
            dn_p[10:7] <= entering ? entry_dn[10:7] : 4'hf;
            dn_n[10:7] <= entering ? entry_dn[10:7] : 4'hf;
        end else
            for (int j = 1; j <= 4; j++)
                if (cycle == 4'(j + 2)) {dn_p[11 - j], dn_n[11 - j]} <= {cmp_p, !cmp_p};

    always_ff @(posedge clk_bank[1] or negedge rst_sync_n)
        if (!rst_sync_n) begin
            dn_p[6:3] <= 4'd0;
            dn_n[6:3] <= 4'd0;
        end else if (boundary || convert_clear) begin
            dn_p[6:3] <= 4'd0;
            dn_n[6:3] <= 4'd0;
        end else if (auth_on) begin
            dn_p[6:3] <= entering ? entry_dn[6:3] : 4'hf;
            dn_n[6:3] <= entering ? entry_dn[6:3] : 4'hf;
        end else
            for (int j = 5; j <= 8; j++)
                if (cycle == 4'(j + 2)) {dn_p[11 - j], dn_n[11 - j]} <= {cmp_p, !cmp_p};

    always_ff @(posedge clk_bank[2] or negedge rst_sync_n)
        if (!rst_sync_n) begin
            dn_p[2:0] <= 3'd0;
            dn_n[2:0] <= 3'd0;
        end else if (boundary || convert_clear) begin
            dn_p[2:0] <= 3'd0;
            dn_n[2:0] <= 3'd0;
        end else if (auth_on) begin
            dn_p[2:0] <= entering ? entry_dn[2:0] : 3'h7;
            dn_n[2:0] <= entering ? entry_dn[2:0] : 3'h7;
        end else
            for (int j = 9; j <= 11; j++)
                if (cycle == 4'(j + 2)) {dn_p[11 - j], dn_n[11 - j]} <= {cmp_p, !cmp_p};

    always_comb
        for (int j = 1; j <= 11; j++)
            decision[j] = dn_p[11 - j];

    // COMPARATOR CLOCK
    // cmp_clk is the low half of clk while the comparator is enabled. The
    // enable moves only just after a rising edge, while clk is high and holds
    // the gate's output low, so cmp_clk cannot glitch.
    logic compare_enable;

    assign compare_enable = auth_on ? (phase == 2'd3 && !entering) : (cycle >= 4'd3 && cycle <= 4'd14);

    tally_low_gate gate_compare (.clk(clk), .enable(compare_enable), .gated(cmp_clk));

    // CONVERSION CODE
    // code = 2 S + d12 - 9, where S is the sum of the weights of the steps
    // decided 1 (256 to 16, 8, 8, 4, 2, 1, 1). This is the signed-weight sum
    // with 512 added, clipped to ten bits.
    // The adder sees the decisions in cycle 14 alone, where dout loads, so it
    // does not ripple at each decision and each comparator firing.
    logic        code_cycle;
    logic [11:1] code_decision;
    logic [9:0]  weight_sum;
    logic [10:0] code_total;
    logic [9:0]  code;

    assign code_cycle    = cycle == 4'd14;
    assign code_decision = decision & {11{code_cycle}};
    assign weight_sum    = {1'b0, code_decision[1], code_decision[2], code_decision[3], code_decision[4],
                            code_decision[5], code_decision[6], code_decision[8], code_decision[9],
                            code_decision[10]}
                         + {6'd0, code_decision[7], 3'd0} + {9'd0, code_decision[11]};
    assign code_total    = {weight_sum, cmp_p && code_cycle};

    always_comb
        if (code_total < 11'd9)          code = 10'd0;
        else if (code_total >= 11'd1032) code = 10'd1023;
        else                             code = 10'(code_total - 11'd9);

    // AUTHENTICATE STATE
    // The phase and the comparator reach this logic only in authenticate
    // mode, so its next-state cone holds still through a conversion.
    logic [1:0]  auth_phase;
    logic        auth_decision;
    stage_t      stage;
    logic        side;               // 1: search and windows run on code_n
    logic [7:0]  null_code;
    logic [2:0]  search_bit;
    logic [7:0]  pair;
    logic [2:0]  step;               // window B in bit 2, code index below
    logic [13:0] repeat_count;
    logic [14:0] ones;
    logic [1:0]  reps_held;
    logic        plate_rst;
    logic [15:0] row_q;
    logic [15:0] col_q;
    logic [7:0]  cofdn_p_q;
    logic [7:0]  cofdn_n_q;

    logic [14:0] ones_total;
    logic [13:0] last_repeat;
    logic [14:0] half_reps;
    logic        final_repeat;
    logic        majority;
    logic        keep_bit;
    logic [7:0]  trial_code;
    logic [7:0]  null_final;
    logic [9:0]  window_low;
    logic [7:0]  window_code;
    logic [7:0]  window_high;
    logic [7:0]  opposing_code;
    logic [7:0]  other_code;
    logic [7:0]  code_p;
    logic [7:0]  code_n;
    logic [7:0]  unit;
    logic        window_b;
    logic [1:0]  window_step;

    assign auth_phase    = phase & {2{auth_on}};
    assign auth_decision = cmp_p && auth_on;

    always_comb begin
        case (reps_held)
            2'd0:    last_repeat = 14'd0;
            2'd1:    last_repeat = 14'd1023;
            2'd2:    last_repeat = 14'd4095;
            default: last_repeat = 14'd16383;
        endcase
        half_reps = ({1'b0, last_repeat} + 15'd1) >> 1;
    end

    assign ones_total   = ones + {14'd0, auth_decision};
    assign final_repeat = repeat_count == last_repeat;
    assign majority     = ones_total > half_reps;
    assign keep_bit     = majority == side;
    assign trial_code   = null_code | (8'd1 << search_bit);
    assign null_final   = null_code | {7'd0, keep_bit};

    // Window codes are clamped to the bank range, so a null near either end
    // repeats its end code rather than wrapping.
    assign window_b    = step[2];
    assign window_step = step[1:0];
    assign window_low  = {2'b00, null_code} + {8'd0, window_step} - 10'd1;
    assign window_code = window_low[9] ? 8'd0 : (window_low[8] ? 8'd255 : window_low[7:0]);
    assign window_high = (null_code >= 8'd254) ? 8'd255 : null_code + 8'd2;

    always_comb begin
        case (stage)
            SEARCH:  opposing_code = trial_code;
            WINDOWS: opposing_code = window_b ? window_high : window_code;
            default: opposing_code = 8'd0;
        endcase
        other_code = (stage == WINDOWS && window_b) ? {6'd0, window_step} : 8'd0;
        code_p     = side ? other_code : opposing_code;
        code_n     = side ? opposing_code : other_code;
        unit       = (stage == WINDOWS) ? pair : 8'd0;
    end

    assign sequence_last = stage == WINDOWS && pair == 8'd255 && step == 3'd7 && final_repeat;

    // AUTHENTICATE REGISTERS
    // The C_OF bottom plates are low in reset, as the isolation clamps hold
    // them in power-down, and rise only for an authenticate code, so the bank
    // never falls onto a held bridge node at wake.
    // The registers see the frame boundary only when it starts or ends a
    // sequence, so that their next-state logic holds still while converting.
    // Their gate also clocks the reset synchronizer and the count bits of
    // dout, which move only at wake, in a sequence and in the conversion
    // after it.
    logic auth_boundary;
    logic high_load;

    assign auth_boundary = boundary && (auth_on || auth_next);

    tally_clock_gate gate_auth (.clk(clk), .enable(auth_on || auth_boundary || sync_open || high_load),
                                .gated(clk_auth));

    always_ff @(posedge clk_auth or negedge rst_sync_n)
        if (!rst_sync_n) begin
            auth_on      <= 1'b0;
            entering     <= 1'b0;
            entry_step   <= 6'd0;
            stage        <= SIGN;
            side         <= 1'b0;
            null_code    <= 8'd0;
            search_bit   <= 3'd7;
            pair         <= 8'd0;
            step         <= 3'd0;
            repeat_count <= 14'd0;
            ones         <= 15'd0;
            reps_held    <= 2'd0;
            plate_rst    <= 1'b0;
            row_q        <= 16'd0;
            col_q        <= 16'd0;
            cofdn_p_q    <= 8'hff;
            cofdn_n_q    <= 8'hff;
        end else if (auth_boundary) begin
            auth_on      <= auth_next;
            entering     <= auth_next;
            entry_step   <= 6'd0;
            stage        <= SIGN;
            side         <= 1'b0;
            null_code    <= 8'd0;
            search_bit   <= 3'd7;
            pair         <= 8'd0;
            step         <= 3'd0;
            repeat_count <= 14'd0;
            ones         <= 15'd0;
            reps_held    <= reps;
            plate_rst    <= 1'b0;
            row_q        <= {16{auth_next}};
            col_q        <= {16{auth_next}};
            cofdn_p_q    <= 8'hff;
            cofdn_n_q    <= 8'hff;
        end else if (entering) begin
            entry_step <= entry_step + 6'd1;
            col_q      <= entry_columns;
            if (entry_step == ENTRY_ROWS) row_q <= 16'd0;
            if (entry_step == ENTRY_RESET) plate_rst <= 1'b1;
            if (entry_step == ENTRY_LAST) entering <= 1'b0;
        end else begin
            case (auth_phase)
                2'd0: plate_rst <= 1'b0;
                2'd1: begin
                    row_q     <= 16'd1 << unit[7:4];
                    col_q     <= 16'd1 << unit[3:0];
                    cofdn_p_q <= ~code_p;
                    cofdn_n_q <= ~code_n;
                end
                2'd3: begin
                    plate_rst <= 1'b1;
                    row_q     <= 16'd0;
                    col_q     <= 16'd0;
                    cofdn_p_q <= 8'hff;
                    cofdn_n_q <= 8'hff;

                    if (!final_repeat) begin
                        repeat_count <= repeat_count + 14'd1;
                        ones         <= ones_total;
                    end else begin
                        repeat_count <= 14'd0;
                        ones         <= 15'd0;
                        case (stage)
                            SIGN: begin
                                side       <= majority;
                                stage      <= SEARCH;
                                search_bit <= 3'd7;
                            end
                            SEARCH: begin
                                if (keep_bit) null_code <= trial_code;
                                if (search_bit == 3'd0) stage <= WINDOWS;
                                search_bit <= search_bit - 3'd1;
                            end
                            default: begin
                                step <= step + 3'd1;
                                if (step == 3'd7) pair <= pair + 8'd1;
                            end
                        endcase
                    end
                end
                default: ;
            endcase
        end

    assign row     = row_q;
    assign col     = col_q;
    assign cofdn_p = cofdn_p_q;
    assign cofdn_n = cofdn_n_q;
    assign tp_rst  = plate_rst;

    // OUTPUT REGISTER
    logic        load;
    logic        load_auth;
    logic [14:0] result;
    logic        clk_out;

    assign load_auth = auth_on && phase == 2'd3 && final_repeat
                    && ((stage == SEARCH && search_bit == 3'd0) || stage == WINDOWS);
    assign load      = load_auth || (!auth_on && cycle == 4'd14);

    always_comb
        if (!auth_on)            result = {5'd0, code};
        else if (stage == SEARCH) result = {6'd0, side, null_final};
        else                     result = ones_total;

    tally_clock_gate gate_out (.clk(clk), .enable(load || pre_boundary), .gated(clk_out));

    always_ff @(posedge clk_out or negedge rst_sync_n)
        if (!rst_sync_n) begin
            dout[9:0] <= 10'd0;
            mode_next <= 1'b0;
        end else begin
            if (load)         dout[9:0] <= result[9:0];
            if (pre_boundary) mode_next <= mode;
        end

    // valid falls on the boundary edge, which also clocks the frame register.
    // Its own gate keeps the output register off that edge, so no more than
    // 17 flip-flops see any edge in convert mode.
    logic clk_valid;

    tally_clock_gate gate_valid (.clk(clk), .enable(load || valid), .gated(clk_valid));

    always_ff @(posedge clk_valid or negedge rst_sync_n)
        if (!rst_sync_n) valid <= 1'b0;
        else             valid <= load;

    // The count bits load only while they can move, which in convert mode is
    // the first conversion after a sequence.
    assign high_load = load && (auth_on || dout[14:10] != 5'd0);

    always_ff @(posedge clk_auth or negedge rst_sync_n)
        if (!rst_sync_n)    dout[14:10] <= 5'd0;
        else if (high_load) dout[14:10] <= result[14:10];

endmodule

// Clock gate with the enable latched while clk is low.
module tally_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated = clk && enable_latched;
`endif

endmodule

// clk low and enable high, from one gate, so that no path but clk reaches the output last.
module tally_low_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__nor2_1 low (.A(clk), .B(!enable), .Y(gated));
`else
    assign gated = !clk && enable;
`endif

endmodule
