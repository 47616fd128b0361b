`timescale 1ns / 1ps

// Harness of the real-number model: polstep_model drives polstep_dec from a slow ramp
// (+stimulus=ramp) or a coherent sine (+stimulus=sine), and the code of every sample
// after ready goes to +codes=FILE, one a line. The model's own options pass through.
module model_tb;

    localparam realtime PERIOD = 500ns;
    localparam real TWO_PI = 6.283185307179586;

    logic        clk = 1'b0;
    logic        pd;
    real         vin = 0.0;
    wire  [11:0] stage_bits;
    wire  [2:0]  flash_bits;
    wire  [7:0]  code;
    wire         ready;
    wire         preset;

    polstep_model analog (
        .clk        (clk),
        .pd         (pd),
        .vin        (vin),
        .stage_bits (stage_bits),
        .flash_bits (flash_bits)
    );

    polstep_dec dec (
        .clk        (clk),
        .pd         (pd),
        .stage_bits (stage_bits),
        .flash_bits (flash_bits),
        .code       (code),
        .ready      (ready),
        .preset     (preset)
    );

    // Options
    string stimulus = "ramp";
    string codes_path;
    int    samples = 4096;
    real   overrange = 0.02;
    real   amplitude = 0.99;
    int    cycles = 199;
    int    codes_file;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: no +codes=FILE");
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("overrange=%f", overrange));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("cycles=%d", cycles));
        if (stimulus != "ramp" && stimulus != "sine")
            $fatal(1, "model_tb: unknown stimulus %s", stimulus);
        if (samples < 1)
            $fatal(1, "model_tb: +samples must be positive");
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_tb: cannot write %s", codes_path);
    end

    // Stimulus of sample k, taken on the falling edge of its cycle
    // The ramp runs from -(1 + overrange) vref to +(1 + overrange) vref over the record,
    // and the sine is coherent with cycles periods in samples points.
    function automatic real stimulus_at(input int k);
        real vref = analog.vref;
        if (stimulus == "ramp")
            return (1.0 + overrange) * vref * (2.0 * (k + 0.5) / samples - 1.0);
        return amplitude * vref * $sin(TWO_PI * cycles * k / samples + 0.1);
    endfunction

    // Clock, cycle count and release
    // pd falls 1 ns before the rising edge e1 (cycle RELEASE_CYCLE), the latest release
    // for that edge, so the first recorded sample is taken just past 1.75 us after it.
    localparam int RELEASE_CYCLE = 4;
    localparam int WAKE_PERIODS = 8;
    localparam int FIRST_SAMPLE_CYCLE = RELEASE_CYCLE + WAKE_PERIODS - 5;

    int cycle = -1;
    int recorded = 0;

    initial forever #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        cycle++;
        vin = stimulus_at(cycle - FIRST_SAMPLE_CYCLE);
    end

    initial begin
        pd = 1'b1;
        wait (cycle == RELEASE_CYCLE - 1);
        @(negedge clk);
        #(PERIOD / 2 - 1ns) pd = 1'b0;
    end

    always @(posedge ready)
        if (cycle != RELEASE_CYCLE + WAKE_PERIODS)
            $fatal(1, "model_tb: ready rose in cycle %0d, expected %0d", cycle, RELEASE_CYCLE + WAKE_PERIODS);

    // Codes, read mid-cycle
    // The code shown in cycle m belongs to the sample taken in cycle m - 5.
    always @(negedge clk) begin
        if (ready === 1'b1) begin
            if ($isunknown(code))
                $fatal(1, "model_tb: unknown code in cycle %0d", cycle);
            $fdisplay(codes_file, "%0d", code);
            recorded++;
            if (recorded == samples) begin
                $fclose(codes_file);
                $display("model_tb: %0d codes of the %s in %s", recorded, stimulus, codes_path);
                $finish;
            end
        end
    end

    // A stuck ready would otherwise run for ever
    initial begin
        #(PERIOD * (samples + 100));
        $fatal(1, "model_tb: only %0d of %0d codes after %0d cycles", recorded, samples, cycle);
    end

endmodule
