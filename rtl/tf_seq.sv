// ============================================================================
// tf_seq.sv  test-mode window counter
// ============================================================================

module tf_seq (
    input  logic       CKA,
    input  logic       CKB,
    input  logic       RSTN,
    input  logic [3:0] SEL,
    input  logic       WIN,
    input  logic       START,
    input  logic [6:0] QA,
    input  logic [6:0] QB,
    output logic [9:0] COUNT,
    output logic       DONE
);

    localparam logic [9:0] SHORT_WINDOW = 10'd16;
    localparam logic [9:0] LONG_WINDOW  = 10'd1023;

    // ------------------------------------------------------------------------
    // Slice select
    // ------------------------------------------------------------------------

    // Select code 7 lands on the padding bit, so it counts nothing.
    logic [7:0] phase_a_bits;
    logic [7:0] phase_b_bits;

    assign phase_a_bits = {1'b0, QA};
    assign phase_b_bits = {1'b0, QB};

    // ------------------------------------------------------------------------
    // Decision capture
    // ------------------------------------------------------------------------

    logic phase_a_capture;
    logic phase_b_capture;
    logic phase_b_retimed;
    logic hit;

    always_ff @(posedge CKA or negedge RSTN)
        if (!RSTN) phase_a_capture <= 1'b0;
        else       phase_a_capture <= phase_a_bits[SEL[2:0]];

    always_ff @(posedge CKB or negedge RSTN)
        if (!RSTN) phase_b_capture <= 1'b0;
        else       phase_b_capture <= phase_b_bits[SEL[2:0]];

    // CKB to CKA transfer, half a period of margin because CKB rises 1 ns
    // after CKA.
    always_ff @(posedge CKA or negedge RSTN)
        if (!RSTN) phase_b_retimed <= 1'b0;
        else       phase_b_retimed <= phase_b_capture;

    assign hit = SEL[3] ? phase_b_retimed : phase_a_capture;

    // ------------------------------------------------------------------------
    // Start synchroniser
    // ------------------------------------------------------------------------

    // START comes from the tester with no relation to CKA, so it passes two
    // flops before its edge is taken.
    logic start_meta;
    logic start_sync;
    logic start_last;
    logic start_edge;

    always_ff @(posedge CKA or negedge RSTN)
        if (!RSTN) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= START;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    assign start_edge = start_sync & ~start_last;

    // ------------------------------------------------------------------------
    // Window
    // ------------------------------------------------------------------------

    logic [9:0] remaining;

    always_ff @(posedge CKA or negedge RSTN)
        if (!RSTN) begin
            remaining <= 10'd0;
            COUNT     <= 10'd0;
            DONE      <= 1'b0;
        end else if (start_edge) begin
            remaining <= WIN ? LONG_WINDOW : SHORT_WINDOW;
            COUNT     <= 10'd0;
            DONE      <= 1'b0;
        end else if (remaining != 10'd0) begin
            remaining <= remaining - 10'd1;
            COUNT     <= COUNT + {9'd0, hit};
            if (remaining == 10'd1)
                DONE <= 1'b1;
        end

endmodule
