// -----------------------------------------------------------------------------
// majvref_unlock.sv   Test-mode unlock decoder of majvref
// -----------------------------------------------------------------------------

module majvref_unlock (
    input  logic test_clk,
    input  logic test_data,
    input  logic rst_n,
    output logic test_en,
    output logic test_sel
);

    localparam logic [7:0] VREF_KEY = 8'hCA;
    localparam logic [7:0] VBOR_KEY = 8'h95;

    logic [7:0] shift;
    logic [7:0] shift_next;
    logic       key_match;
    logic       key_sel;
    logic       enter;

    assign shift_next = {shift[6:0], test_data};

    // Key compare
    assign key_match = (shift_next == VREF_KEY) || (shift_next == VBOR_KEY);
    assign key_sel   = (shift_next == VBOR_KEY);

    // A key for the other output while test_en is high only drops test_en, so
    // test_sel moves on an edge where the mux is already open and never while
    // it is closed.
    assign enter = key_match && (!test_en || key_sel == test_sel);

    // The compare is registered on the edge that completes the key, so test_en
    // leaves a flip-flop and one more bit drops it again.
    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift    <= 8'h00;
            test_en  <= 1'b0;
            test_sel <= 1'b0;
        end else begin
            shift   <= shift_next;
            test_en <= enter;
            if (enter)
                test_sel <= key_sel;
        end
    end

endmodule
