// -----------------------------------------------------------------------------
// majvref_unlock_tb.sv   Self-checking testbench of the unlock decoder
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module majvref_unlock_tb;

    localparam logic [7:0] VREF_KEY    = 8'hCA;
    localparam logic [7:0] VBOR_KEY    = 8'h95;
    localparam time        PERIOD      = 100ns;
    localparam int         RANDOM_BITS = 4096;
    localparam int         KEYED_BYTES = 512;

    logic test_clk  = 1'b0;
    logic test_data = 1'b0;
    logic rst_n     = 1'b1;
    wire  test_en;
    wire  test_sel;

    majvref_unlock dut (
        .test_clk  (test_clk),
        .test_data (test_data),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .test_sel  (test_sel)
    );

    // -------------------------------------------------------------------------
    // Reference model and scoreboard
    // -------------------------------------------------------------------------

    // The model counts the bits taken since reset, so a key is only whole
    // once eight of them have arrived.
    logic [7:0] history      = '0;
    int         received     = 0;
    logic       expected_en  = 1'b0;
    logic       expected_sel = 1'b0;

    bit armed    = 1'b0;
    int checks   = 0;
    int failures = 0;
    int seed     = 1234;

    function automatic logic selection(input logic [7:0] key);
        return key == VBOR_KEY;
    endfunction

    function automatic string output_name(input logic sel);
        return sel ? "vbor" : "vref";
    endfunction

    // One rising test_clk edge with rst_n high
    task automatic model_edge(input logic value);
        logic key_found;
        logic key_sel;

        history   = {history[6:0], value};
        received  = received + 1;
        key_found = received >= 8 && (history == VREF_KEY || history == VBOR_KEY);
        key_sel   = selection(history);

        if (!key_found)
            expected_en = 1'b0;
        else if (expected_en && key_sel != expected_sel)
            expected_en = 1'b0;
        else begin
            expected_en  = 1'b1;
            expected_sel = key_sel;
        end
    endtask

    task automatic check(input string where);
        if (!armed)
            return;
        checks++;
        if ($isunknown(test_en) || $isunknown(test_sel)) begin
            failures++;
            $display("FAIL %t, %s: test_en %b, test_sel %b, an output is unknown",
                     $time, where, test_en, test_sel);
        end else if (test_en !== expected_en || test_sel !== expected_sel) begin
            failures++;
            $display("FAIL %t, %s: test_en %b, test_sel %b, the model gives %b, %b after %0d bits (last eight %b)",
                     $time, where, test_en, test_sel, expected_en, expected_sel, received, history);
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
    // Selection guard on every edge
    // -------------------------------------------------------------------------

    // Outputs are taken at the edge itself, before the flip-flops move, and
    // again an eighth of a period later. test_sel may only move on an edge
    // where test_en was low.
    logic en_at_edge;
    logic sel_at_edge;

    always @(posedge test_clk) begin
        en_at_edge  = test_en;
        sel_at_edge = test_sel;
        #(PERIOD / 8);
        if (armed && rst_n) begin
            checks++;
            if (en_at_edge === 1'b1 && test_sel !== sel_at_edge) begin
                failures++;
                if (test_en === 1'b1)
                    $display("FAIL %t: test_sel moved from %b to %b while test_en stayed high",
                             $time, sel_at_edge, test_sel);
                else
                    $display("FAIL %t: test_sel moved from %b to %b on the edge that dropped test_en (now %b)",
                             $time, sel_at_edge, test_sel, test_en);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Data changes a quarter period before the rising edge. The outputs are
    // sampled a quarter period after the edge and again at the end of the bit.
    task automatic send_bit(input logic value);
        test_data = value;
        #(PERIOD / 4) test_clk = 1'b1;
        if (rst_n)
            model_edge(value);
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
        armed        = 1'b1;
        received     = 0;
        history      = '0;
        expected_en  = 1'b0;
        expected_sel = 1'b0;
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

    task automatic require_mode(input logic [7:0] key, input string what);
        require(test_en === 1'b1 && test_sel === selection(key),
                $sformatf("%s: test_en %b, test_sel %b, expected %s mode after 8'h%02h",
                          what, test_en, test_sel, output_name(selection(key)), key));
    endtask

    task automatic require_closed(input logic sel, input string what);
        require(test_en === 1'b0 && test_sel === sel,
                $sformatf("%s: test_en %b, test_sel %b, expected test_en 0 with test_sel %b",
                          what, test_en, test_sel, sel));
    endtask

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    logic [7:0] keys [2] = '{VREF_KEY, VBOR_KEY};
    logic [7:0] wrong_keys [4] = '{8'h00, 8'hFF, 8'h3C, 8'hA5};

    logic [7:0] key;
    logic [7:0] other;
    logic       last_bit;
    logic [7:0] byte_value;
    int         entries [2];
    int         model_entries [2];

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-up state is unknown until the first reset
        send_random(5);
        apply_reset();
        require_closed(1'b0, "first reset");

        // Both keys from reset
        foreach (keys[k]) begin
            apply_reset();
            send_byte(keys[k]);
            require_mode(keys[k], "key from reset");
        end

        // Every single-bit error of each key
        foreach (keys[k]) begin
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                apply_reset();
                send_byte(keys[k] ^ (8'h01 << bit_index));
                require(test_en === 1'b0, $sformatf("8'h%02h with bit %0d inverted enters test mode",
                                                    keys[k], bit_index));
            end
        end

        // All 256 keys, each after a reset
        entries = '{0, 0};
        for (int value = 0; value < 256; value++) begin
            apply_reset();
            send_byte(value[7:0]);
            if (test_en === 1'b1) begin
                entries[test_sel === 1'b1]++;
                require(value[7:0] == (test_sel === 1'b1 ? VBOR_KEY : VREF_KEY),
                        $sformatf("8'h%02h enters %s mode", value[7:0], output_name(test_sel)));
            end
        end
        require(entries[0] == 1 && entries[1] == 1,
                $sformatf("of the 256 keys %0d enter vref mode and %0d vbor mode, expected one each",
                          entries[0], entries[1]));

        // One more bit after each key drops test_en, whatever its value.
        // 8'hCA and a 1 form 8'h95, which drops it as the other key.
        foreach (keys[k]) begin
            for (int extra = 0; extra < 2; extra++) begin
                apply_reset();
                send_byte(keys[k]);
                send_bit(extra[0]);
                require_closed(selection(keys[k]),
                               $sformatf("8'h%02h and a trailing %0d", keys[k], extra));
            end
        end

        // 8'hCA then 8'h95 back to back: the first bit of 8'h95 completes
        // 8'h95 in the register and drops test_en, the eighth enters vbor mode.
        apply_reset();
        send_byte(VREF_KEY);
        require_mode(VREF_KEY, "8'hCA before 8'h95");
        for (int i = 7; i >= 1; i--) begin
            send_bit(VBOR_KEY[i]);
            require_closed(1'b0, $sformatf("8'hCA then 8'h95 to bit %0d", i));
        end
        send_bit(VBOR_KEY[0]);
        require_mode(VBOR_KEY, "8'hCA then 8'h95");

        // 8'h95 then 8'hCA
        apply_reset();
        send_byte(VBOR_KEY);
        require_mode(VBOR_KEY, "8'h95 before 8'hCA");
        for (int i = 7; i >= 1; i--) begin
            send_bit(VREF_KEY[i]);
            require_closed(1'b1, $sformatf("8'h95 then 8'hCA to bit %0d", i));
        end
        send_bit(VREF_KEY[0]);
        require_mode(VREF_KEY, "8'h95 then 8'hCA");

        // A wrong key after each key closes test mode and keeps the selection,
        // and the key then opens it again.
        foreach (keys[k]) begin
            foreach (wrong_keys[w]) begin
                apply_reset();
                send_byte(keys[k]);
                send_byte(wrong_keys[w]);
                require_closed(selection(keys[k]),
                               $sformatf("8'h%02h then 8'h%02h", keys[k], wrong_keys[w]));
                send_byte(keys[k]);
                if (keys[k] == VBOR_KEY && wrong_keys[w][0])
                    require_closed(1'b0, $sformatf("8'h95 after 8'h%02h, which ends in 1", wrong_keys[w]));
                else
                    require_mode(keys[k], $sformatf("8'h%02h again after 8'h%02h", keys[k], wrong_keys[w]));
            end
        end

        // 8'hCA twice enters vref mode twice
        apply_reset();
        send_byte(VREF_KEY);
        send_byte(VREF_KEY);
        require_mode(VREF_KEY, "second of two 8'hCA");

        // 8'h95 after a 1 never enters vbor mode. That 1 and the first seven
        // bits of 8'h95 form 8'hCA, which opens vref mode one edge before
        // 8'h95 completes, so the eighth bit is the other key and closes it.
        apply_reset();
        send_byte(VBOR_KEY);
        send_byte(VBOR_KEY);
        require_closed(1'b0, "8'h95 twice");

        // Each key after a prefix of every length up to 16, then a random tail
        foreach (keys[k]) begin
            for (int length = 1; length <= 16; length++) begin
                apply_reset();
                send_random(length);
                last_bit = history[0];
                send_byte(keys[k]);
                if (keys[k] == VBOR_KEY && last_bit)
                    require_closed(1'b0, $sformatf("8'h95 after a %0d-bit prefix ending in 1", length));
                else
                    require_mode(keys[k], $sformatf("8'h%02h after a %0d-bit prefix", keys[k], length));
                send_random(8);
            end
        end

        // Reset in the middle of each key: the partial key is forgotten
        foreach (keys[k]) begin
            key = keys[k];
            for (int taken = 1; taken < 8; taken++) begin
                apply_reset();
                for (int i = 7; i >= 8 - taken; i--)
                    send_bit(key[i]);
                apply_reset();
                for (int i = 7 - taken; i >= 0; i--)
                    send_bit(key[i]);
                require(test_en === 1'b0, $sformatf("%0d bits of 8'h%02h before reset are kept", taken, key));

                // A 0 first, because 8'h95 ends in 1
                send_bit(1'b0);
                send_byte(key);
                require_mode(key, $sformatf("8'h%02h after a reset at bit %0d", key, taken));
            end
        end

        // Reset in test mode drops test_en and test_sel without a clock
        foreach (keys[k]) begin
            apply_reset();
            send_byte(keys[k]);
            assert_reset();
            require_closed(1'b0, $sformatf("rst_n low in %s mode", output_name(selection(keys[k]))));
            release_reset();
            require_closed(1'b0, $sformatf("rst_n released after %s mode", output_name(selection(keys[k]))));
            send_byte(keys[k]);
            require_mode(keys[k], "key after a reset in test mode");
        end

        // Reset in test mode, then the other key
        foreach (keys[k]) begin
            other = keys[1 - k];
            apply_reset();
            send_byte(keys[k]);
            apply_reset();
            send_byte(other);
            require_mode(other, $sformatf("8'h%02h after a reset in %s mode",
                                          other, output_name(selection(keys[k]))));
        end

        // Clock edges with reset held shift nothing
        foreach (keys[k]) begin
            assert_reset();
            send_byte(keys[k]);
            send_byte(keys[k]);
            release_reset();
            require_closed(1'b0, $sformatf("8'h%02h with rst_n low", keys[k]));
            send_byte(keys[k]);
            require_mode(keys[k], "key after a held reset");
        end

        // Long random stream without reset, entries counted against the model
        apply_reset();
        entries       = '{0, 0};
        model_entries = '{0, 0};
        for (int i = 0; i < RANDOM_BITS; i++) begin
            send_random(1);
            if (test_en === 1'b1)
                entries[test_sel === 1'b1]++;
            if (expected_en)
                model_entries[expected_sel]++;
        end
        require(model_entries[0] > 0 && model_entries[1] > 0,
                "the random stream does not hold both keys");
        require(entries[0] == model_entries[0] && entries[1] == model_entries[1],
                $sformatf("random stream: %0d vref and %0d vbor entries, the model gives %0d and %0d",
                          entries[0], entries[1], model_entries[0], model_entries[1]));

        // Random gaps, keys and wrong bytes without reset
        apply_reset();
        entries       = '{0, 0};
        model_entries = '{0, 0};
        for (int i = 0; i < KEYED_BYTES; i++) begin
            send_random({$random(seed)} % 4);
            case ({$random(seed)} % 3)
                0:       byte_value = VREF_KEY;
                1:       byte_value = VBOR_KEY;
                default: byte_value = $random(seed);
            endcase
            send_byte(byte_value);
            if (test_en === 1'b1)
                entries[test_sel === 1'b1]++;
            if (expected_en)
                model_entries[expected_sel]++;
        end
        require(model_entries[0] > 0 && model_entries[1] > 0,
                "the keyed stream does not enter both modes");
        require(entries[0] == model_entries[0] && entries[1] == model_entries[1],
                $sformatf("keyed stream: %0d vref and %0d vbor entries, the model gives %0d and %0d",
                          entries[0], entries[1], model_entries[0], model_entries[1]));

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
