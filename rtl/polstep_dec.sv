`timescale 1ns / 1ps

// Time alignment and digital error correction for the six 1.5-bit stages and the
// 2-bit flash. Each stage's decision is folded into a partial sum on the clock edge
// that ends its valid phase, so the sum moves one stage per half period and the code
// of sample n is registered on the rising edge that starts cycle n + 5. pd clears
// everything asynchronously and stops the logic clock in the kit's clock gate, and
// after release a synchroniser and a small counter hold ready low for exactly eight
// periods, counted from the first rising clk edge after pd falls (e1).
// The sums and the code register form their own module, polstep_dec_datapath, which
// the top level places on a supply that is switched off in power-down.

module polstep_dec (
    input  logic        clk,
    input  logic        pd,
    input  logic [11:0] stage_bits,
    input  logic [2:0]  flash_bits,
    output logic [7:0]  code,
    output logic        ready,
    output logic        preset
);

    // Rising edges from e1 to the edge that raises ready, synchroniser included
    localparam int WAKE_PERIODS = 8;
    localparam logic [2:0] WAKE_LAST = 3'(WAKE_PERIODS - 2);

    // Logic clock and reset
    // The latch in the clock gate is transparent while clk is low, so a pd edge in
    // the high phase waits for the next low phase and never cuts a clock pulse short.
    // Each clock edge has its own driver cell. With the gate driving 30 flip-flops
    // itself, its 0.5 ns edge let pd_sync shift through two stages at once at ff_1v26_m40.
    // The gate's enable and the 50 resets have separate inverters. With one inverter for
    // both, a pd release 1 ns before a rising edge missed that edge at ss_1v14_m40.
    logic clk_enable;
    logic reset_n;
    logic gclk;
    logic rise_clk;
    logic fall_clk;

    sg13g2_inv_1 enable_driver (
        .A (pd),
        .Y (clk_enable)
    );

    sg13g2_inv_2 reset_driver (
        .A (pd),
        .Y (reset_n)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (clk_enable)
    );

    sg13g2_buf_4 rise_driver (
        .A (gclk),
        .X (rise_clk)
    );

    sg13g2_inv_4 fall_driver (
        .A (gclk),
        .Y (fall_clk)
    );

    // Sums and code, on the switched supply
    polstep_dec_datapath datapath (
        .rise_clk   (rise_clk),
        .fall_clk   (fall_clk),
        .reset_n    (reset_n),
        .stage_bits (stage_bits),
        .flash_bits (flash_bits),
        .code       (code)
    );

    // Wake-up
    // pd_sync[1] falls on e2, preset falls on the rising edge e3 (e1 + 2 periods)
    // and ready rises on the rising edge e9 (e1 + 8 periods).
    // Only pd_sync[0] loads a value that differs from its reset state on e1, so a pd
    // release close to e1 can upset nothing but the synchroniser.
    logic [1:0] pd_sync;
    logic       preset_reg;
    logic [2:0] wake_count;
    logic       ready_reg;

    always_ff @(posedge rise_clk or negedge reset_n) begin
        if (!reset_n) begin
            pd_sync    <= 2'b11;
            preset_reg <= 1'b1;
            wake_count <= '0;
            ready_reg  <= 1'b0;
        end else begin
            pd_sync    <= {pd_sync[0], 1'b0};
            preset_reg <= pd_sync[1];
            if (!pd_sync[1] && !ready_reg) begin
                if (wake_count == WAKE_LAST)
                    ready_reg <= 1'b1;
                else
                    wake_count <= wake_count + 3'd1;
            end
        end
    end

    assign ready  = ready_reg & ~pd;
    assign preset = preset_reg;

endmodule


// Alignment and correction registers. In power-down their supply is switched off and
// their state is lost. Every register is reloaded from the stages within four periods
// of e1, long before ready rises, so they need no reset once the supply returns. The
// reset is kept for the RTL, which models no supply, so that no output is ever unknown.
module polstep_dec_datapath (
    input  logic        rise_clk,
    input  logic        fall_clk,
    input  logic        reset_n,
    input  logic [11:0] stage_bits,
    input  logic [2:0]  flash_bits,
    output logic [7:0]  code
);

    // Decision counts
    logic [6:1][1:0] stage_count;
    logic [1:0]      flash_count;

    for (genvar k = 1; k <= 6; k++) begin : g_stage
        assign stage_count[k] = {1'b0, stage_bits[2*k-2]} + {1'b0, stage_bits[2*k-1]};
    end

    assign flash_count = {1'b0, flash_bits[0]} + {1'b0, flash_bits[1]} + {1'b0, flash_bits[2]};

    // Alignment and correction
    // The full sum is at most 2 * 126 + 3 = 255, so it never needs clipping.
    logic [1:0] sum1;
    logic [2:0] sum2;
    logic [3:0] sum3;
    logic [4:0] sum4;
    logic [5:0] sum5;
    logic [6:0] sum6;
    logic [7:0] sum7;
    logic [7:0] code_reg;

    // stages 1, 3, 5 and the flash, valid in p1
    always_ff @(posedge fall_clk or negedge reset_n) begin
        if (!reset_n) begin
            sum1 <= '0;
            sum3 <= '0;
            sum5 <= '0;
            sum7 <= '0;
        end else begin
            sum1 <= stage_count[1];
            sum3 <= {sum2, 1'b0} + 4'(stage_count[3]);
            sum5 <= {sum4, 1'b0} + 6'(stage_count[5]);
            sum7 <= {sum6, 1'b0} + 8'(flash_count);
        end
    end

    // stages 2, 4, 6, valid in p2, and the code
    always_ff @(posedge rise_clk or negedge reset_n) begin
        if (!reset_n) begin
            sum2     <= '0;
            sum4     <= '0;
            sum6     <= '0;
            code_reg <= '0;
        end else begin
            sum2     <= {sum1, 1'b0} + 3'(stage_count[2]);
            sum4     <= {sum3, 1'b0} + 5'(stage_count[4]);
            sum6     <= {sum5, 1'b0} + 7'(stage_count[6]);
            code_reg <= sum7;
        end
    end

    assign code = code_reg;

endmodule
