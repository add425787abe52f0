// Segment decoder for the 4+4 DAC core. The sample is registered on the rising edge
// of clk, its upper nibble becomes a 15-bit thermometer and its lower nibble passes
// through, and the 19 cell bits are registered again so that they all change together
// shortly after the next rising edge. A synchronous active-low reset loads midscale
// (code 128) into both registers.
module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] unary,
    output logic [3:0]  binary
);

    localparam logic [7:0] MIDSCALE = 8'd128;

    logic [7:0]  sample;
    logic [14:0] thermometer;

    always_ff @(posedge clk) begin
        if (!rst_n) sample <= MIDSCALE;
        else        sample <= code;
    end

    always_comb begin
        for (int segment = 0; segment < 15; segment++)
            thermometer[segment] = sample[7:4] > segment;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            unary  <= 15'h00ff;
            binary <= 4'h0;
        end else begin
            unary  <= thermometer;
            binary <= sample[3:0];
        end
    end

endmodule
