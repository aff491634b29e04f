// Sequencer testbench

`timescale 1ps / 1ps

module sequencer_tb;

    localparam int CLOCK_PS = 6250;
    localparam int FRAMES = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] integrate;
    logic       share_a, share_b, reset_a, reset_b;
    logic       adc_sample, adc_clear, cmfb_1, cmfb_2;

    int failures = 0;
    int unknown_outputs = 0;

    sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .integrate  (integrate),
        .share_a    (share_a),
        .share_b    (share_b),
        .reset_a    (reset_a),
        .reset_b    (reset_b),
        .adc_sample (adc_sample),
        .adc_clear  (adc_clear),
        .cmfb_1     (cmfb_1),
        .cmfb_2     (cmfb_2)
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    // The drivers open window k where its select meets cmfb_1, or its inverse for odd windows
    logic [7:0] integrate_switch;

    always_comb
        for (int bank = 0; bank < 8; bank++)
            integrate_switch[bank] = integrate[bank] && (bank % 2 ? !cmfb_1 : cmfb_1);

    // Pack the phases at the switches, and the sequencer's own outputs, in the order of the
    // d_cosim vector
    function automatic logic [15:0] outputs();
        return {cmfb_2, cmfb_1, adc_clear, adc_sample, reset_b, reset_a,
                share_b, share_a, integrate_switch};
    endfunction

    function automatic logic [15:0] sequencer_outputs();
        return {cmfb_2, cmfb_1, adc_clear, adc_sample, reset_b, reset_a,
                share_b, share_a, integrate};
    endfunction

    // A select must hold through the clock on each side of both edges of its window, so
    // that its own edges fall where the parity phase keeps the window shut
    task automatic check_selects(int frame, int c);
        for (int bank = 0; bank < 8; bank++) begin
            int offset = (c - 4 * bank + 32) % 32;
            if ((offset == 31 || offset == 0 || offset == 3 || offset == 4) && !integrate[bank]) begin
                failures++;
                $display("frame %0d clock %0d: window %0d not selected next to its edge", frame, c, bank);
            end
        end
    endtask

    // Expected outputs during clock c of a frame; in the first frame after release group B,
    // which has integrated nothing, is neither shared nor sampled
    function automatic logic [15:0] expected(int c, bit first_frame);
        logic [7:0] want_int;
        logic want_share_a, want_share_b, want_reset_a, want_reset_b;
        logic want_sample, want_clear, want_cmfb_1;
        want_int = 8'b1 << (c / 4);
        want_share_a = c >= 17 && c <= 23;
        want_share_b = c >= 1 && c <= 7 && !first_frame;
        want_reset_a = c >= 25 && c <= 29;
        want_reset_b = c >= 9 && c <= 13;
        want_sample = (c >= 18 && c <= 22) || (c >= 2 && c <= 6 && !first_frame);
        want_clear = c == 15 || c == 16 || c == 31 || c == 0;
        want_cmfb_1 = (c / 4) % 2 == 0;
        return {!want_cmfb_1, want_cmfb_1, want_clear, want_sample, want_reset_b,
                want_reset_a, want_share_b, want_share_a, want_int};
    endfunction

    localparam logic [15:0] RESET_STATE = 16'b0110_1111_0000_0001;

    task automatic check(string what, logic [15:0] want, bit at_switches = 1'b1);
        logic [15:0] got = at_switches ? outputs() : sequencer_outputs();
        if ($isunknown(got)) begin
            unknown_outputs++;
            $display("%s: unknown output %b", what, got);
        end else if (got !== want) begin
            failures++;
            $display("%s: got %b, want %b", what, got, want);
        end
    endtask

    int last_sample_fall = -100;
    int previous_sample = 0;
    int clock_count = 0;

    initial begin
        // Assert reset before the first clock edge; every output must be known
        #100;
        rst_n = 1'b0;
        #1;
        check("reset before any clock edge", RESET_STATE, 1'b0);
        repeat (3) @(posedge clk);
        #(CLOCK_PS / 4);
        check("reset with clock running", RESET_STATE);

        // Release at a falling edge, away from the rising edge
        @(negedge clk);
        rst_n = 1'b1;
        check("reset just released", RESET_STATE);

        // Check every clock of several frames
        $display("checking %0d frames", FRAMES);
        for (int frame = 0; frame < FRAMES; frame++) begin
            for (int c = 0; c < 32; c++) begin
                @(posedge clk);
                #(CLOCK_PS / 4);
                check($sformatf("frame %0d clock %0d", frame, c), expected(c, frame == 0));
                check_selects(frame, c);
                if (integrate_switch == 8'b0) begin
                    failures++;
                    $display("frame %0d clock %0d: no integrate phase", frame, c);
                end
                if ($countones(integrate_switch) > 1) begin
                    failures++;
                    $display("frame %0d clock %0d: two integrate phases", frame, c);
                end
                if (previous_sample && !adc_sample) last_sample_fall = clock_count;
                if (adc_clear && clock_count - last_sample_fall < 8) begin
                    failures++;
                    $display("frame %0d clock %0d: adc_clear %0d clocks after adc_sample",
                             frame, c, clock_count - last_sample_fall);
                end
                previous_sample = adc_sample;
                clock_count++;
            end
        end

        // Assert reset in mid-frame; the reset state must follow at once
        #(CLOCK_PS / 8);
        rst_n = 1'b0;
        #1;
        check("reset in mid-frame", RESET_STATE);
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #(CLOCK_PS / 4);
        check("first clock after second release", expected(0, 1'b1));
        repeat (5) @(posedge clk);
        #(CLOCK_PS / 4);
        check("clock 5 after second release", expected(5, 1'b1));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
