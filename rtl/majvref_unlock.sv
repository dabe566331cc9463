// -----------------------------------------------------------------------------
// majvref_unlock.sv   Test-mode unlock decoder of majvref
// -----------------------------------------------------------------------------

module majvref_unlock (
    input  logic test_clk,
    input  logic test_data,
    input  logic rst_n,
    output logic test_en
);

    localparam logic [7:0] UNLOCK_KEY = 8'hCA;

    logic [7:0] shift;
    logic [7:0] shift_next;

    assign shift_next = {shift[6:0], test_data};

    // The compare is registered on the edge that completes the key, so test_en
    // leaves a flip-flop and one more bit drops it again.
    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift   <= 8'h00;
            test_en <= 1'b0;
        end else begin
            shift   <= shift_next;
            test_en <= (shift_next == UNLOCK_KEY);
        end
    end

endmodule
