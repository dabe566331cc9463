// -----------------------------------------------------------------------------
// majvref_unlock_tb.sv   Self-checking testbench of the unlock decoder
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module majvref_unlock_tb;

    localparam logic [7:0] KEY         = 8'hCA;
    localparam time        PERIOD      = 100ns;
    localparam int         RANDOM_BITS = 4096;

    logic test_clk  = 1'b0;
    logic test_data = 1'b0;
    logic rst_n     = 1'b1;
    wire  test_en;

    majvref_unlock dut (
        .test_clk  (test_clk),
        .test_data (test_data),
        .rst_n     (rst_n),
        .test_en   (test_en)
    );

    // -------------------------------------------------------------------------
    // Reference model and scoreboard
    // -------------------------------------------------------------------------

    // The model counts the bits taken since reset, so a key is only whole
    // once eight of them have arrived.
    logic [7:0] history  = '0;
    int         received = 0;
    logic       expected = 1'b0;

    bit armed    = 1'b0;
    int checks   = 0;
    int failures = 0;
    int seed     = 1234;

    task automatic check(input string where);
        if (!armed)
            return;
        checks++;
        if ($isunknown(test_en)) begin
            failures++;
            $display("FAIL %t, %s: test_en is unknown (%b)", $time, where, test_en);
        end else if (test_en !== expected) begin
            failures++;
            $display("FAIL %t, %s: test_en is %b, the model gives %b after %0d bits (last eight %b)",
                     $time, where, test_en, expected, received, history);
        end
    endtask

    task automatic require(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Data changes a quarter period before the rising edge. test_en is sampled
    // a quarter period after the edge and again at the end of the bit.
    task automatic send_bit(input logic value);
        test_data = value;
        #(PERIOD / 4) test_clk = 1'b1;
        if (rst_n) begin
            history  = {history[6:0], value};
            received = received + 1;
        end
        expected = rst_n && received >= 8 && history == KEY;
        #(PERIOD / 4) check("after the edge");
        #(PERIOD / 4) test_clk = 1'b0;
        #(PERIOD / 4) check("before the next bit");
    endtask

    task automatic send_byte(input logic [7:0] value);
        for (int i = 7; i >= 0; i--)
            send_bit(value[i]);
    endtask

    task automatic send_random(input int count);
        for (int i = 0; i < count; i++)
            send_bit($random(seed) & 1);
    endtask

    // Reset is asserted and released with the clock low, away from its edges.
    task automatic assert_reset();
        #(PERIOD / 8) rst_n = 1'b0;
        armed    = 1'b1;
        received = 0;
        history  = '0;
        expected = 1'b0;
        #(PERIOD / 8) check("reset asserted");
    endtask

    task automatic release_reset();
        #(PERIOD / 8) check("reset held");
        rst_n = 1'b1;
        #(PERIOD / 8) check("reset released");
    endtask

    task automatic apply_reset();
        assert_reset();
        release_reset();
    endtask

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    int unlocks;
    int model_unlocks;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-up state is unknown until the first reset
        send_random(5);
        apply_reset();
        require(test_en === 1'b0, "test_en is not 0 after the first reset");

        // Right key
        send_byte(KEY);
        require(test_en === 1'b1, "the key 8'hCA does not unlock");

        // Every single-bit error of the key
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            apply_reset();
            send_byte(KEY ^ (8'h01 << bit_index));
            require(test_en === 1'b0, $sformatf("key with bit %0d inverted unlocks", bit_index));
        end

        // All 256 keys, each after a reset
        unlocks = 0;
        for (int key = 0; key < 256; key++) begin
            apply_reset();
            send_byte(key[7:0]);
            if (test_en === 1'b1) begin
                unlocks++;
                require(key == KEY, $sformatf("key 8'h%02h unlocks", key[7:0]));
            end
        end
        require(unlocks == 1, $sformatf("%0d of the 256 keys unlock, expected exactly one", unlocks));

        // One more bit after the key drops test_en, whatever its value
        for (int extra = 0; extra < 2; extra++) begin
            apply_reset();
            send_byte(KEY);
            send_bit(extra[0]);
            require(test_en === 1'b0, $sformatf("test_en stays high after a trailing %0d", extra));
        end

        // Key twice in a row unlocks twice
        apply_reset();
        send_byte(KEY);
        send_byte(KEY);
        require(test_en === 1'b1, "the second of two keys in a row does not unlock");

        // Key after a prefix of every length up to 16, then a random tail
        for (int length = 1; length <= 16; length++) begin
            apply_reset();
            send_random(length);
            send_byte(KEY);
            require(test_en === 1'b1, $sformatf("key after a %0d-bit prefix does not unlock", length));
            send_random(8);
        end

        // Long random stream without reset, test_en counted against the model
        apply_reset();
        unlocks       = 0;
        model_unlocks = 0;
        for (int i = 0; i < RANDOM_BITS; i++) begin
            send_random(1);
            unlocks       += (test_en === 1'b1);
            model_unlocks += expected;
        end
        require(model_unlocks > 0, "the random stream never holds the key");
        require(unlocks == model_unlocks,
                $sformatf("%0d unlocks in the random stream, the model gives %0d", unlocks, model_unlocks));

        // Reset in the middle of the key: the partial key is forgotten
        for (int taken = 1; taken < 8; taken++) begin
            apply_reset();
            for (int i = 7; i >= 8 - taken; i--)
                send_bit(KEY[i]);
            apply_reset();
            for (int i = 7 - taken; i >= 0; i--)
                send_bit(KEY[i]);
            require(test_en === 1'b0, $sformatf("%0d key bits before reset are kept", taken));
            send_byte(KEY);
            require(test_en === 1'b1, $sformatf("key after a reset at bit %0d does not unlock", taken));
        end

        // Reset while unlocked drops test_en without a clock
        apply_reset();
        send_byte(KEY);
        assert_reset();
        require(test_en === 1'b0, "test_en stays high with rst_n low");
        release_reset();

        // Clock edges with reset held shift nothing
        assert_reset();
        send_byte(KEY);
        send_byte(KEY);
        release_reset();
        require(test_en === 1'b0, "the key unlocks with rst_n low");
        send_byte(KEY);
        require(test_en === 1'b1, "the key does not unlock after a held reset");

        $display("summary: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // Watchdog on simulated time
    initial begin
        #(20ms);
        $display("FAIL %t: the sequences did not finish", $time);
        $fatal(1);
    end

endmodule
