// ============================================================================
// tf_seq_bench.sv  self-checking testbench of tf_seq
// ============================================================================

`timescale 1ps / 1ps

module tf_seq_bench;

    // CKA rises at the start of each period and CKB half a period later.
    // Every input changes between clock edges, so no sample is a race.
    localparam int CONTROL_DELAY  = 500;    // ps after CKA, RSTN START WIN SEL
    localparam int DECISION_DELAY = 900;    // ps after the own phase's edge, QA or QB
    localparam int PERIOD         = 2000;
    localparam int HALF_PERIOD    = 1000;
    localparam int CHECK_DELAY    = 1500;   // ps after CKA, COUNT and DONE compared
    localparam int RESET_SEED     = 20261;

    logic       cka;
    logic       ckb;
    logic       rstn;
    logic [3:0] sel;
    logic       win;
    logic       start;
    logic [6:0] qa;
    logic [6:0] qb;
    logic [9:0] count;
    logic       done;

    tf_seq sequencer (
        .CKA   (cka),
        .CKB   (ckb),
        .RSTN  (rstn),
        .SEL   (sel),
        .WIN   (win),
        .START (start),
        .QA    (qa),
        .QB    (qb),
        .COUNT (count),
        .DONE  (done)
    );

    // ------------------------------------------------------------------------
    // One CKA period
    // ------------------------------------------------------------------------

    task automatic to_check(input logic rstn_value, input logic start_value,
                            input logic win_value, input logic [3:0] sel_value,
                            input logic [6:0] qa_value);
        cka = 1'b1;
        ckb = 1'b0;
        #(CONTROL_DELAY);
        rstn  = rstn_value;
        start = start_value;
        win   = win_value;
        sel   = sel_value;
        #(DECISION_DELAY - CONTROL_DELAY);
        qa = qa_value;
        #(HALF_PERIOD - DECISION_DELAY);
        cka = 1'b0;
        ckb = 1'b1;
        #(CHECK_DELAY - HALF_PERIOD);
    endtask

    task automatic to_period_end(input logic [6:0] qb_value);
        #(HALF_PERIOD + DECISION_DELAY - CHECK_DELAY);
        qb = qb_value;
        #(PERIOD - HALF_PERIOD - DECISION_DELAY);
    endtask

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------

    integer seed = RESET_SEED;
    integer reset_checks = 0;
    integer reset_unknowns = 0;

    function automatic logic power_up_bit();
        case ({$random(seed)} % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [6:0] power_up_bits();
        logic [6:0] bits;
        for (int index = 0; index < 7; index++)
            bits[index] = power_up_bit();
        return bits;
    endfunction

    task automatic reset_check(input string stage);
        int unknown;
        unknown = $countbits({count, done}, 'x, 'z);
        reset_checks   += 1;
        reset_unknowns += unknown;
        $display("reset %s %0d count %b done %b", stage, $time, count, done);
    endtask

    task automatic reset_test();
        int window_unknowns;

        // power-up, every input unknown and the clocks stopped
        {cka, ckb, rstn, start, win} = 'x;
        sel = 'x;
        qa  = 'x;
        qb  = 'x;
        #(PERIOD);

        // reset with no clock, so only the asynchronous path can clear
        rstn = 1'b0;
        #(HALF_PERIOD);
        reset_check("stopped");

        // clocks running, inputs unknown or toggling under reset
        for (int period = 0; period < 8; period++) begin
            to_check(1'b0, power_up_bit(), power_up_bit(),
                     {power_up_bit(), power_up_bit(), power_up_bit(), power_up_bit()},
                     power_up_bits());
            reset_check("held");
            to_period_end(power_up_bits());
        end

        // release with START low, the rest still unknown
        for (int period = 0; period < 8; period++) begin
            to_check(1'b1, 1'b0, power_up_bit(),
                     {power_up_bit(), power_up_bit(), power_up_bit(), power_up_bit()},
                     power_up_bits());
            reset_check("released");
            to_period_end(power_up_bits());
        end

        // A window over unknown decisions must leave COUNT unknown, or the
        // reset below would prove nothing.
        window_unknowns = 0;
        for (int period = 0; period < 12; period++) begin
            to_check(1'b1, period < 4, 1'b0, 4'd2, 7'bxxxxxxx);
            window_unknowns += $countbits({count, done}, 'x, 'z);
            to_period_end(7'bxxxxxxx);
        end
        $display("reset probe unknowns %0d", window_unknowns);

        // reset out of the unknown count, clocks running
        for (int period = 0; period < 4; period++) begin
            to_check(1'b0, power_up_bit(), power_up_bit(),
                     {power_up_bit(), power_up_bit(), power_up_bit(), power_up_bit()},
                     power_up_bits());
            reset_check("unknown_state");
            to_period_end(power_up_bits());
        end
        for (int period = 0; period < 4; period++) begin
            to_check(1'b1, 1'b0, power_up_bit(), 4'd2, power_up_bits());
            reset_check("released_again");
            to_period_end(power_up_bits());
        end
    endtask

    // ------------------------------------------------------------------------
    // Vector run
    // ------------------------------------------------------------------------

    integer checks = 0;
    integer failures = 0;
    integer vectors = 0;

    task automatic vector_run(input string path);
        integer handle;
        integer fields;
        integer rstn_value, start_value, win_value, sel_value, qa_value, qb_value;
        integer count_value, done_value, read_value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "cannot open %s", path);

        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%d %d %d %d %d %d %d %d %d\n",
                             rstn_value, start_value, win_value, sel_value,
                             qa_value, qb_value, count_value, done_value, read_value);
            if (fields == -1)
                break;
            if (fields != 9 || $isunknown({rstn_value, start_value, win_value, sel_value,
                                           qa_value, qb_value, count_value, done_value,
                                           read_value}))
                $fatal(1, "%s line %0d unparsed", path, vectors + 1);

            to_check(rstn_value[0], start_value[0], win_value[0], sel_value[3:0], qa_value[6:0]);
            checks += 1;
            if (count !== count_value[9:0] || done !== done_value[0]) begin
                failures += 1;
                $display("failure %0d count %b expected %0d done %b expected %0d",
                         vectors, count, count_value, done, done_value);
            end
            if (read_value != 0)
                $display("read %0d count %b done %b", vectors, count, done);
            to_period_end(qb_value[6:0]);
            vectors += 1;
        end
        $fclose(handle);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");

        reset_test();
        vector_run(path);

        $display("vectors = %0d", vectors);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_checks = %0d", reset_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
