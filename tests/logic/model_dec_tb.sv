`timescale 1ns / 1ps

// Self-checking testbench of polstep_dec behind the real-number model with nominal parameters
module model_dec_tb;

    localparam realtime PERIOD = 500ns;
    localparam real VREF = 0.3;
    localparam real LSB = 2.0 * VREF / 256.0;
    localparam int WAKE_PERIODS = 8;
    localparam int PRESET_PERIODS = 2;
    localparam int RUN_CYCLES = 300;
    localparam int MAX_CYCLES = 1200;
    localparam int MIN_CODE_CHECKS = 3 * (RUN_CYCLES - WAKE_PERIODS - 2);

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

    polstep_dec dut (
        .clk        (clk),
        .pd         (pd),
        .stage_bits (stage_bits),
        .flash_bits (flash_bits),
        .code       (code),
        .ready      (ready),
        .preset     (preset)
    );

    int failures = 0;
    int code_checks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // Input and ideal code
    // Every input sits 0.2 to 0.8 LSB into its code, clear of the edges, and one in
    // sixteen lies beyond full scale to check the clipping.
    int seed = 20261224;

    function automatic real next_input();
        int step = $unsigned($random(seed)) % 256;
        real depth = 0.2 + 0.6 * ($unsigned($random(seed)) % 10007) / 10007.0;
        if ($unsigned($random(seed)) % 16 == 0)
            return (step % 2 ? 1.0 : -1.0) * (VREF + (1.0 + step / 32.0) * LSB);
        return -VREF + (step + depth) * LSB;
    endfunction

    function automatic int ideal_code(input real value);
        real position = $floor((value + VREF) / LSB);
        if (position < 0.0) return 0;
        if (position > 255.0) return 255;
        return int'(position);
    endfunction

    // Clock and samples
    // vin moves on each rising edge and is sampled by the SHA on the falling edge.
    int      cycle = -1;
    real     sampled [0:MAX_CYCLES];
    realtime edge_time [0:MAX_CYCLES];

    initial forever #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        cycle++;
        edge_time[cycle] = $realtime;
        vin = next_input();
    end

    always @(negedge clk)
        sampled[cycle] = vin;

    // Wake-up reference
    // release_cycle is e1, the first rising edge after pd falls.
    logic released = 1'b0;
    int   release_cycle = 0;

    always @(negedge pd) begin
        released = 1'b1;
        release_cycle = cycle + 1;
    end

    always @(posedge pd) released = 1'b0;

    function automatic int periods_since_e1();
        return released ? cycle - release_cycle : -1;
    endfunction

    // Checks after every rising edge
    // The code of sample n is registered on the edge that starts cycle n + 5 and must
    // hold until the next edge.
    always @(posedge clk) begin : after_edge
        int shown;
        #1ns;
        if (^{code, ready, preset} === 1'bx)
            fail($sformatf("unknown output code=%b ready=%b preset=%b", code, ready, preset));
        if (ready !== (released && periods_since_e1() >= WAKE_PERIODS))
            fail($sformatf("ready=%b, %0d periods after e1", ready, periods_since_e1()));
        if (preset !== (!released || periods_since_e1() < PRESET_PERIODS))
            fail($sformatf("preset=%b, %0d periods after e1", preset, periods_since_e1()));
        if (pd && code !== 8'd0)
            fail($sformatf("code %0d in power-down", code));
        if (ready === 1'b1) begin
            code_checks++;
            shown = code;
            if (code != ideal_code(sampled[cycle-5]))
                fail($sformatf("sample %0d, vin %.6f V: code %0d, expected %0d",
                               cycle - 5, sampled[cycle-5], code, ideal_code(sampled[cycle-5])));
            #(PERIOD - 2ns);
            if (ready === 1'b1 && code != shown)
                fail($sformatf("code moved from %0d to %0d inside cycle %0d", shown, code, cycle));
        end
    end

    // ready and preset move exactly on their edges
    always @(posedge ready)
        if (!released || periods_since_e1() != WAKE_PERIODS || $realtime != edge_time[cycle])
            fail($sformatf("ready rose %0d periods after e1, %0t after the last edge",
                           periods_since_e1(), $realtime - edge_time[cycle]));

    always @(negedge ready)
        if (pd !== 1'b1)
            fail("ready fell without pd");

    always @(negedge preset)
        if (!released || periods_since_e1() != PRESET_PERIODS || $realtime != edge_time[cycle])
            fail($sformatf("preset fell %0d periods after e1, %0t after the last edge",
                           periods_since_e1(), $realtime - edge_time[cycle]));

    always @(posedge pd) begin
        #1ns;
        if (ready !== 1'b0 || preset !== 1'b1 || code !== 8'd0)
            fail($sformatf("1 ns into power-down: ready=%b preset=%b code=%b", ready, preset, code));
    end

    // Sequence
    // pd is high from the start, then falls 1 ns after a rising edge, 1 ns before one,
    // and after the second power-down 1 ns after one again.
    task automatic release_after_edge();
        @(posedge clk);
        #1ns pd = 1'b0;
    endtask

    task automatic release_before_edge();
        @(negedge clk);
        #(PERIOD / 2 - 1ns) pd = 1'b0;
    endtask

    task automatic power_down(input int periods);
        @(negedge clk);
        #100ns pd = 1'b1;
        repeat (periods) @(posedge clk);
    endtask

    initial begin
        if (!$test$plusargs("params="))
            $fatal(1, "model_dec_tb: no +params=FILE");
        pd = 1'b1;

        repeat (4) @(posedge clk);
        release_after_edge();
        repeat (RUN_CYCLES) @(posedge clk);

        power_down(6);
        release_before_edge();
        repeat (RUN_CYCLES) @(posedge clk);

        power_down(3);
        release_after_edge();
        repeat (RUN_CYCLES) @(posedge clk);
        #(PERIOD);

        if (code_checks < MIN_CODE_CHECKS)
            fail($sformatf("only %0d codes checked, %0d expected", code_checks, MIN_CODE_CHECKS));
        $display("code_checks = %0d", code_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck sequence must not end quietly
    initial begin
        #(PERIOD * MAX_CYCLES);
        $fatal(1, "model_dec_tb: sequence did not end within %0d cycles", MAX_CYCLES);
    end

endmodule
