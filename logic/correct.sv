// Alignment and 1.5-bit digital error correction.
// Stage k strobes (k-1) half periods after the sample edge and holds its
// decision one period, so odd stages are captured on the falling edge of
// clk and even stages on the rising edge, each in the middle of its window.
module correct #(
    parameter int STAGES = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [STAGES-1:0] lo,
    input  logic [STAGES-1:0] hi,
    input  logic              last,
    output logic [STAGES:0]   code
);

    localparam int LAST = STAGES + 1;
    localparam int LATENCY = LAST / 2 + 1;

    logic [1:0] decision [1:LAST];
    logic [1:0] captured [1:LAST];

    always_comb begin
        for (int k = 1; k <= STAGES; k++) begin
            decision[k] = {1'b0, lo[k-1]} + {1'b0, hi[k-1]};
        end
        decision[LAST] = {1'b0, last};
    end

    // capture at mid-window
    for (genvar k = 1; k <= LAST; k++) begin : capture
        if (k % 2 == 1) begin : falling
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n) captured[k] <= '0;
                else        captured[k] <= decision[k];
            end
        end else begin : rising
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) captured[k] <= '0;
                else        captured[k] <= decision[k];
            end
        end
    end

    // align on the rising edge
    logic [1:0] aligned [1:LAST];

    for (genvar k = 1; k <= LAST; k++) begin : align
        localparam int DEPTH = LAST / 2 - k / 2;
        if (DEPTH == 0) begin : direct
            assign aligned[k] = captured[k];
        end else begin : delayed
            logic [1:0] line [DEPTH];
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    for (int i = 0; i < DEPTH; i++) line[i] <= '0;
                end else begin
                    line[0] <= captured[k];
                    for (int i = 1; i < DEPTH; i++) line[i] <= line[i-1];
                end
            end
            assign aligned[k] = line[DEPTH-1];
        end
    end

    // weighted sum
    logic [STAGES:0] sum;

    always_comb begin
        sum = '0;
        for (int k = 1; k <= STAGES; k++) begin
            sum = sum + ((STAGES+1)'(aligned[k]) << (STAGES - k));
        end
        sum = sum + (STAGES+1)'(aligned[LAST]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= sum;
    end

endmodule
