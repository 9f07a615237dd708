// -----------------------------------------------------------------------------
// sinc3_decimator.sv    sinc3 decimator of the modulator bitstream
// -----------------------------------------------------------------------------

module sinc3_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout,
    output logic [18:0] data,
    output logic        valid
);

    localparam int WIDTH      = 19;
    localparam int PHASE_BITS = 6;

    // DOUT counts as 1 and 0, so a word runs from 0 to 64**3 = 2**18. The
    // registers wrap modulo 2**19, and 19 = 1 + 3*log2(64) bits hold that
    // range exactly, so the combs undo every integrator overflow.
    logic [WIDTH-1:0]      integ1;
    logic [WIDTH-1:0]      integ2;
    logic [WIDTH-1:0]      integ3;
    logic [WIDTH-1:0]      delay1, delay2, delay3;
    logic [WIDTH-1:0]      comb1, comb2, comb3;
    logic [PHASE_BITS-1:0] phase;

    // ---- Combs ----------------------------------------------------------------
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // ---- Registers ------------------------------------------------------------
    // Reset is synchronous. CLK runs whenever the modulator is held in reset,
    // and a synchronous reset keeps the block one timed domain with no reset
    // synchroniser and no recovery or removal check.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            phase  <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            // integrators at CLK
            integ1 <= integ1 + WIDTH'(dout);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 1'b1;
            valid  <= 1'b0;

            // combs at CLK/64
            if (&phase) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
                valid  <= 1'b1;
            end
        end
    end

endmodule
