// aitsinc model testbench

`timescale 1ps / 1fs

module model_tb #(
    parameter real GM            = 0.7e-3,
    parameter real F_HIGHPASS    = 0.0,
    parameter real R_OUT         = 0.0,
    parameter real C_BANK        = 2e-12,
    parameter real C_NODE        = 0.0,
    parameter real C_REFRESH     = 0.0,
    parameter real C_BUS         = 0.0,
    parameter real C_ADC         = 1e-12,
    parameter real C_COUPLE_BANK = 0.0,
    parameter real C_COUPLE_BUS  = 0.0,
    parameter real R_SWITCH      = 0.0,
    parameter real RESET_RESIDUE = 0.0,
    parameter real CLEAR_RESIDUE = 0.0,
    parameter real T_SWITCH      = 0.0,
    parameter real OVERLAP       = 0.0,
    parameter real OVERLAP_AB    = 0.0,
    parameter real OVERLAP_BA    = 0.0,
    parameter real EVEN_END      = 0.0
);

    localparam real PI = 3.14159265358979;
    localparam int CLOCK_PS = 6250;
    localparam int STEP_PS = 25;           // input update, 1000 points a 40 MHz period
    localparam int RELEASE_PS = 203000;    // rst_n rises between clock edges, as on the benches

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.0;
    real vout;
    logic adc_sample, adc_clear;

    aitsinc_model #(
        .GM(GM), .F_HIGHPASS(F_HIGHPASS), .R_OUT(R_OUT), .C_BANK(C_BANK), .C_NODE(C_NODE),
        .C_REFRESH(C_REFRESH), .C_BUS(C_BUS), .C_ADC(C_ADC), .C_COUPLE_BANK(C_COUPLE_BANK),
        .C_COUPLE_BUS(C_COUPLE_BUS), .R_SWITCH(R_SWITCH), .RESET_RESIDUE(RESET_RESIDUE),
        .CLEAR_RESIDUE(CLEAR_RESIDUE), .T_SWITCH(T_SWITCH), .OVERLAP(OVERLAP),
        .OVERLAP_AB(OVERLAP_AB), .OVERLAP_BA(OVERLAP_BA), .EVEN_END(EVEN_END)
    ) dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .vout(vout), .adc_sample(adc_sample), .adc_clear(adc_clear)
    );

    // Tone and record from plusargs; the tone is zero until it starts at its peak (phase 0)
    real amplitude = 0.0, frequency = 1e6, start = 240e-9, phase = 0.0, level = 0.0, stop = 2e-6;
    string record = "model.dat";
    int file;

    initial begin
        void'($value$plusargs("amp=%f", amplitude));
        void'($value$plusargs("freq=%f", frequency));
        void'($value$plusargs("start=%f", start));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("dc=%f", level));
        void'($value$plusargs("stop=%f", stop));
        void'($value$plusargs("record=%s", record));
        file = $fopen(record, "w");
        if (file == 0) begin
            $display("model_tb: cannot write %s", record);
            $finish(1);
        end
        $display("model_tb: %g V at %g Hz from %g s, phase %g deg, dc %g V, to %g s", amplitude, frequency,
                 start, phase, level, stop);

        // Stop from the value just read, in this block, so no simulator can wait on the default
        #(stop * 1e12);
        $fclose(file);
        $finish;
    end

    always #(CLOCK_PS / 2) clk = ~clk;
    initial #(RELEASE_PS) rst_n = 1'b1;

    // Drive the input on a fixed grid
    always begin
        #(STEP_PS);
        if ($realtime * 1e-12 >= start)
            vin = level + amplitude * $cos(2.0 * PI * frequency * ($realtime * 1e-12 - start) + phase * PI / 180.0);
    end

    // Write each sample as the ADC takes it. The write waits out the time step, so that the
    // model has settled its switches at this edge first.
    always @(negedge adc_sample)
        if (rst_n) begin
            #0;
            $fwrite(file, "%.9e %.12e\n", $realtime * 1e-12, vout);
        end

endmodule
