`timescale 1ns / 1ps

// Self-checking testbench of polstep_dec: an ideal pipeline drives the stage and flash
// decisions with their real timing, and every code, ready and preset edge is checked.
module dec_tb;

    localparam realtime PERIOD = 500ns;
    localparam realtime SETTLE = 20ns;
    localparam real VREF = 0.3;
    localparam real LSB = 2.0 * VREF / 256.0;
    localparam int CYCLES = 2000;
    localparam int WAKE_PERIODS = 8;
    localparam int PRESET_PERIODS = 2;

    logic        clk = 1'b0;
    logic        pd;
    logic [11:0] stage_bits = '0;
    logic [2:0]  flash_bits = '0;
    wire  [7:0]  code;
    wire         ready;
    wire         preset;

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
    int edge_checks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // Input sequence and ideal decisions
    real         vin [0:CYCLES-1];
    logic [11:0] stage_ideal [0:CYCLES-1];
    logic [2:0]  flash_ideal [0:CYCLES-1];
    int          expected [0:CYCLES-1];
    int          seed = 20261223;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000003) / 1000003.0;
    endfunction

    // Redraws any input within a millionth of an LSB of a code edge, where rounding
    // in the residue arithmetic could flip the expected code.
    function automatic real clear_of_edges(input real value);
        real position = (value + VREF) / LSB;
        real fraction = position - $floor(position);
        if (fraction < 1e-6 || fraction > 1.0 - 1e-6)
            return value + 0.5 * LSB;
        return value;
    endfunction

    // Residue r(k+1) = 2 r(k) - d'(k) Vref with comparators at -Vref/4 and +Vref/4,
    // each moved by up to +-offset, and an ideal flash at -Vref/2, 0 and +Vref/2.
    task automatic decide(input real value, input real offset,
                          output logic [11:0] bits, output logic [2:0] flash);
        real residue = value;
        for (int k = 0; k < 6; k++) begin
            logic low, high;
            low  = residue > -VREF / 4.0 + uniform(-offset, offset);
            high = residue > VREF / 4.0 + uniform(-offset, offset);
            bits[2*k]   = low;
            bits[2*k+1] = high;
            residue = 2.0 * residue - (int'(low) + int'(high) - 1) * VREF;
        end
        flash[0] = residue > -VREF / 2.0;
        flash[1] = residue > 0.0;
        flash[2] = residue > VREF / 2.0;
    endtask

    function automatic int ideal_code(input real value);
        real position = $floor((value + VREF) / LSB);
        if (position < 0.0) return 0;
        if (position > 255.0) return 255;
        return int'(position);
    endfunction

    initial begin
        real offset;
        for (int n = 0; n < CYCLES; n++) begin
            offset = 0.0;
            if (n < 600)
                vin[n] = -1.05 * VREF + (n + 0.37) * 2.1 * VREF / 600.0;  // slow ramp past both ends
            else begin
                vin[n] = uniform(-1.1 * VREF, 1.1 * VREF);
                offset = (n % 2) ? VREF / 8.0 : 0.0;
            end
            vin[n] = clear_of_edges(vin[n]);
            decide(vin[n], offset, stage_ideal[n], flash_ideal[n]);
            expected[n] = ideal_code(vin[n]);
        end
    end

    // Clock
    // The clock can be stopped at either level, and keeps its phase when it restarts.
    logic clk_run = 1'b1;
    int   cycle = -1;
    realtime edge_time [0:CYCLES+20];

    initial forever begin
        #(PERIOD / 2);
        if (clk_run) clk = ~clk;
    end

    always @(posedge clk) begin
        cycle++;
        edge_time[cycle] = $realtime;
    end

    // Decision timing
    // Stages 1, 3, 5 of sample n are valid in p1 of cycles n+1, n+2, n+3, stages 2, 4, 6
    // in p2 of the same cycles and the flash in p1 of n+4. Outside its window every bit
    // carries random data, so a capture on the wrong edge gives a wrong code.
    function automatic logic stage_bit(input int sample, input int index);
        return (sample >= 0 && sample < CYCLES) ? stage_ideal[sample][index] : 1'($random(seed));
    endfunction

    function automatic logic [2:0] flash_word(input int sample);
        return (sample >= 0 && sample < CYCLES) ? flash_ideal[sample] : 3'($random(seed));
    endfunction

    always @(posedge clk) begin : drive_p1
        int stage;
        #(SETTLE);
        for (int index = 0; index < 12; index++) begin
            stage = index / 2 + 1;
            stage_bits[index] = (stage % 2) ? stage_bit(cycle - (stage + 1) / 2, index) : 1'($random(seed));
        end
        flash_bits = flash_word(cycle - 4);
    end

    always @(negedge clk) begin : drive_p2
        int stage;
        #(SETTLE);
        for (int index = 0; index < 12; index++) begin
            stage = index / 2 + 1;
            stage_bits[index] = (stage % 2) ? 1'($random(seed)) : stage_bit(cycle - stage / 2, index);
        end
        flash_bits = 3'($random(seed));
    end

    // Wake-up reference
    // release_cycle is the index of e1, the first rising edge after pd falls.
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

    // Checks on every rising edge
    // The code of sample n is registered on the rising edge that starts cycle n + 5.
    always @(posedge clk) begin
        #1ns;
        edge_checks++;
        if (^{code, ready, preset} === 1'bx)
            fail($sformatf("unknown output code=%b ready=%b preset=%b", code, ready, preset));
        if (ready !== (released && periods_since_e1() >= WAKE_PERIODS))
            fail($sformatf("ready=%b, %0d periods after e1", ready, periods_since_e1()));
        if (preset !== (!released || periods_since_e1() < PRESET_PERIODS))
            fail($sformatf("preset=%b, %0d periods after e1", preset, periods_since_e1()));
        if (pd && code !== 8'd0)
            fail($sformatf("code %0d in power-down", code));
        if (ready && cycle >= 5) begin
            code_checks++;
            if (code != expected[cycle-5])
                fail($sformatf("sample %0d, vin %.6f V: code %0d, expected %0d",
                               cycle - 5, vin[cycle-5], code, expected[cycle-5]));
        end
    end

    // Output edges must fall exactly on their clock edges
    always @(posedge ready) begin
        if (!released || periods_since_e1() != WAKE_PERIODS || $realtime != edge_time[cycle])
            fail($sformatf("ready rose %0d periods after e1, %0t after the last edge",
                           periods_since_e1(), $realtime - edge_time[cycle]));
    end

    always @(negedge ready) begin
        if (pd !== 1'b1)
            fail("ready fell without pd");
    end

    always @(negedge preset) begin
        if (!released || periods_since_e1() != PRESET_PERIODS || $realtime != edge_time[cycle])
            fail($sformatf("preset fell %0d periods after e1", periods_since_e1()));
    end

    // Power-down must act at once, clock or no clock
    always @(posedge pd) begin
        #1ns;
        if (ready !== 1'b0 || preset !== 1'b1 || code !== 8'd0)
            fail($sformatf("1 ns into power-down: ready=%b preset=%b code=%b", ready, preset, code));
    end

    initial begin
        #7ns;
        forever begin
            if (pd === 1'b1 && (ready !== 1'b0 || preset !== 1'b1))
                fail("ready high or preset low in power-down");
            #(PERIOD / 10);
        end
    end

    // The logic clock must stand still in power-down
    always @(posedge dut.gclk) begin
        if (pd === 1'b1)
            fail("logic clock rose in power-down");
    end

    // Sequence
    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic stop_clock(input logic level, input realtime duration);
        wait (clk == ~level);
        @(clk);
        clk_run = 1'b0;
        #(duration);
        clk_run = 1'b1;
    endtask

    initial begin
        pd = 1'b1;

        // first wake-up: pd falls 1 ns after a rising edge
        run_cycles(4);
        #1ns pd = 1'b0;
        run_cycles(400);

        // second: pd rises in p1, clock stopped low, pd falls 1 ns before a rising edge
        #100ns pd = 1'b1;
        run_cycles(3);
        stop_clock(1'b0, 3us);
        run_cycles(2);
        @(negedge clk);
        #(PERIOD / 2 - 1ns) pd = 1'b0;
        run_cycles(400);

        // third: pd rises in p2, clock stopped high, pd falls mid p2
        @(negedge clk);
        #50ns pd = 1'b1;
        stop_clock(1'b1, 2us);
        run_cycles(2);
        @(negedge clk);
        #200ns pd = 1'b0;
        run_cycles(400);

        // fourth: a 60 ns pd pulse in p1 restarts the whole count
        @(posedge clk);
        #100ns pd = 1'b1;
        #60ns pd = 1'b0;
        run_cycles(400);

        #10ns;
        if (code_checks < 1200) fail($sformatf("only %0d codes checked", code_checks));
        $display("code_checks = %0d", code_checks);
        $display("edge_checks = %0d", edge_checks);
        $display("failures = %0d", failures);
        if (failures) $fatal(1, "dec_tb failed");
        $finish;
    end

endmodule
