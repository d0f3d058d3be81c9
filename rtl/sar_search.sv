module sar_search (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              clear,
    input  logic              cmp,
    output logic              sen,
    output logic        [7:0] up,
    output logic        [7:0] dn,
    output logic signed [4:0] k,
    output logic              ovr
);

    // decisions so far, all agreeing with the first
    logic [3:0] agree;
    logic       above;

    logic       agrees;
    logic [2:0] unit;

    assign agrees = cmp == above;
    assign unit   = agree[2:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sen   <= 1'b0;
            up    <= '0;
            dn    <= '0;
            k     <= '0;
            ovr   <= 1'b0;
            agree <= '0;
            above <= 1'b0;
        end else if (start) begin
            sen   <= 1'b1;
            up    <= '0;
            dn    <= '0;
            agree <= '0;
        end else begin
            // Branches rather than assignments of cmp, so that an unknown decision
            // takes the else branch in simulation and the search still ends: below
            // as the first decision, a disagreement after it.
            if (sen) begin
                if (agree == 4'd0 || (agrees && agree != 4'd8)) begin
                    agree <= agree + 4'd1;
                    if (cmp) begin
                        above    <= 1'b1;
                        up[unit] <= 1'b1;
                    end else begin
                        above    <= 1'b0;
                        dn[unit] <= 1'b1;
                    end
                end else begin
                    // k comes from the decisions, and the deciding unit is never moved
                    sen <= 1'b0;
                    if (agrees) begin
                        k   <= above ? 5'sd8 : -5'sd8;
                        ovr <= above;
                    end else begin
                        k   <= above ? 5'(agree) : -5'(agree - 4'd1);
                        ovr <= 1'b0;
                    end
                end
            end

            if (clear) begin
                sen <= 1'b0;
                up  <= '0;
                dn  <= '0;
            end
        end
    end

endmodule
