`timescale 1ns / 1ps

// ideal coarse array and loop around the sequencer
module analog_standin (
    input  real        vin,
    input  real        offset,
    input  logic       clk,
    input  logic       track,
    input  logic       half,
    input  logic       sen,
    input  logic [7:0] up,
    input  logic [7:0] dn,
    input  logic [7:0] lvlp,
    input  logic [7:0] lvln,
    input  logic       frst,
    input  logic       smp,
    input  logic       len,
    input  logic       vset,
    output logic       cmp,
    output logic       v
);

    localparam real VREF      = 1.0;
    localparam real STEP      = VREF / 16.0;
    localparam real FINE_FULL = VREF / 8.0;

    function automatic int ones(input logic [15:0] bits);
        int total = 0;
        for (int i = 0; i < 16; i++)
            total += bits[i];
        return total;
    endfunction

    // halves 8 to 15 of each side sit at rest, even halves high
    logic [15:0] halves_p;
    logic [15:0] halves_n;
    assign halves_p = {8'h55, lvlp};
    assign halves_n = {8'h55, lvln};

    // array: threshold s/2 with the half unit, one step a moved unit, plus the
    // comparator's offset
    real held = 0.0;

    initial cmp = 1'b0;

    always @(negedge track)
        held = vin;

    always @(negedge clk)
        if (sen)
            cmp <= held > offset + (half ? STEP / 2.0 : 0.0)
                   + STEP * (ones({8'd0, up}) - ones({8'd0, dn}));

    // loop: delaying integrators, C11 levels per side, v held between decisions
    real x1 = 0.0;
    real x2 = 0.0;
    real x1_old;
    real u;

    initial v = 1'b1;

    always @(posedge clk or posedge vset) begin
        if (vset)
            v <= 1'b1;
        else if (len)
            v <= x2 >= 0.0;
    end

    always @(negedge clk) begin
        if (frst) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            u = ((smp ? vin : 0.0) - STEP * (ones(halves_p) - ones(halves_n))) / FINE_FULL;
            x1_old = x1;
            x1 = x1 + 0.5 * (u - (v ? 1.0 : -1.0));
            x2 = x2 + 0.5 * (x1_old - (v ? 1.0 : -1.0));
        end
    end

endmodule
