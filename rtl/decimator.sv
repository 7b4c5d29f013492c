// Sinc3 decimator by 5 for the eight sampler bits, with a count or a weighted input.
module decimator #(
    parameter int RATIO = 5,
    parameter int WIDTH = 13                 // 8000 = 64 x 125 at full scale
) (
    input  logic             clk,            // clk0, the sampler clock
    input  logic             rst_n,          // synchronous
    input  logic             weighted,       // 0 count, 1 two-clock sinc2 over the bits
    input  logic [7:0]       bits,           // bit k holds sampling instant k of the last clock
    output logic [WIDTH-1:0] data,
    output logic             valid
);

    // INPUT WORD
    // The bits arrive about 2.1 ns after a clk0 rising edge, so they are registered as they come
    // and weighted in the next clock. The weighted word is a length-8 sinc2 over the f_Q stream,
    // taken once a clock: the newest bit of this clock weighs 1 and bit 0 weighs 8, bit k of the
    // last clock weighs k.
    logic [7:0] bits_held;
    logic [7:0] previous;
    logic [3:0] count;
    logic [6:0] weight;
    logic [6:0] sample;

    always_comb begin
        count  = '0;
        weight = '0;
        for (int k = 0; k < 8; k++) begin
            count  = count + 4'(bits_held[k]);
            weight = weight + (bits_held[k] ? 7'(8 - k) : 7'd0) + (previous[k] ? 7'(k) : 7'd0);
        end
        sample = weighted ? weight : 7'(count);
    end

    // INTEGRATORS
    // The input word is registered before the first adder: the weighting and the adder in one
    // clock missed setup at the slow corner. Modular arithmetic: every register wraps at WIDTH
    // bits, which the output range fits.
    logic [6:0]       sample_held;
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            bits_held   <= '0;
            previous    <= '0;
            sample_held <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            bits_held   <= bits;
            previous    <= bits_held;
            sample_held <= sample;
            integrator1 <= integrator1 + WIDTH'(sample_held);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // DECIMATION
    logic [$clog2(RATIO)-1:0] phase;
    logic                     strobe;

    assign strobe = (phase == RATIO - 1);

    always_ff @(posedge clk) begin
        if (!rst_n)
            phase <= '0;
        else
            phase <= strobe ? '0 : phase + 1'b1;
    end

    // COMBS
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= strobe;
            if (strobe) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
