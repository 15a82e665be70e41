// ============================================================================
// tf_seq_cosim.v  d_cosim wrapper around tf_seq
// ============================================================================

`timescale 1ps / 1ps

// d_cosim maps its first listed node to the most significant bit, so the
// netlist lists the pins in the order of these concatenations.
module tf_seq_cosim (
    input  wire [22:0] pins_in,
    output wire [10:0] pins_out
);

    wire       cka    = pins_in[22];
    wire       ckb    = pins_in[21];
    wire       rstn   = pins_in[20];
    wire       start  = pins_in[19];
    wire       window = pins_in[18];
    wire [3:0] sel    = pins_in[17:14];
    wire [6:0] qa     = pins_in[13:7];
    wire [6:0] qb     = pins_in[6:0];

    wire [9:0] count;
    wire       done;

    tf_seq sequencer (
        .CKA   (cka),
        .CKB   (ckb),
        .RSTN  (rstn),
        .SEL   (sel),
        .WIN   (window),
        .START (start),
        .QA    (qa),
        .QB    (qb),
        .COUNT (count),
        .DONE  (done)
    );

    assign pins_out = {done, count};

endmodule
