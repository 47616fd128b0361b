`timescale 1ns / 1ps

// polstep_dec as ngspice's d_cosim runs it in Icarus.
// d_cosim gives the inputs their first values before the simulation starts, so a pd that
// is high from t = 0 makes no edge and the asynchronous resets never act. pd is therefore
// held low for the first picosecond, which turns the starting level into an edge.
module polstep_dec_cosim (
    input  logic        clk,
    input  logic        pd,
    input  logic [11:0] stage_bits,
    input  logic [2:0]  flash_bits,
    output logic [7:0]  code,
    output logic        ready,
    output logic        preset
);

    logic started = 1'b0;

    initial #1ps started = 1'b1;

    polstep_dec dec (
        .clk        (clk),
        .pd         (pd & started),
        .stage_bits (stage_bits),
        .flash_bits (flash_bits),
        .code       (code),
        .ready      (ready),
        .preset     (preset)
    );

endmodule
