`timescale 1ns / 1ps

// Reset test of polstep_dec: pd is high from t = 0 with the clock running, stopped low
// and stopped high, and no output bit may be unknown from then on.
module reset_tb;

    localparam realtime PERIOD = 500ns;
    localparam int DUTS = 3;

    logic pd;
    logic clk_running = 1'b0;
    logic clk_low = 1'b0;
    logic clk_high = 1'b1;
    logic clocks_free = 1'b0;

    initial pd = 1'b1;

    always #(PERIOD / 2) clk_running = ~clk_running;

    always #(PERIOD / 2) begin
        if (clocks_free) begin
            clk_low = ~clk_low;
            clk_high = ~clk_high;
        end
    end

    wire [DUTS-1:0] clocks = {clk_high, clk_low, clk_running};
    wire [7:0] code [DUTS];
    wire [DUTS-1:0] ready;
    wire [DUTS-1:0] preset;

    for (genvar index = 0; index < DUTS; index++) begin : g_dut
        polstep_dec dut (
            .clk        (clocks[index]),
            .pd         (pd),
            .stage_bits (12'b1010_0110_1001),
            .flash_bits (3'b011),
            .code       (code[index]),
            .ready      (ready[index]),
            .preset     (preset[index])
        );
    end

    // Unknown bits, each counted once
    logic [9:0] unknown [DUTS];
    int checks = 0;

    task automatic check();
        logic [9:0] bits;
        checks++;
        for (int index = 0; index < DUTS; index++) begin
            bits = {code[index], ready[index], preset[index]};
            for (int bit_index = 0; bit_index < 10; bit_index++)
                if (bits[bit_index] === 1'bx || bits[bit_index] === 1'bz)
                    unknown[index][bit_index] = 1'b1;
        end
    endtask

    initial begin
        int count;
        for (int index = 0; index < DUTS; index++)
            unknown[index] = '0;

        // in power-down
        #1ns check();
        repeat (20) #(PERIOD / 4) check();

        // released, stopped clocks started a little later
        pd = 1'b0;
        repeat (4) #(PERIOD / 4) check();
        clocks_free = 1'b1;
        repeat (60) #(PERIOD / 4) check();

        // in power-down again
        pd = 1'b1;
        repeat (8) #(PERIOD / 4) check();

        count = 0;
        for (int index = 0; index < DUTS; index++)
            for (int bit_index = 0; bit_index < 10; bit_index++)
                count += unknown[index][bit_index];
        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", count);
        if (count) $fatal(1, "reset_tb failed");
        $finish;
    end

endmodule
