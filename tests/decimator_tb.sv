// Self-checking testbench of the decimator against the reference outputs, with a mid-stream reset.
`timescale 1ns / 1ps

module decimator_tb;

    localparam int WIDTH  = 13;
    localparam int STDERR = 32'h8000_0002;
    localparam int REPORTED = 10;            // mismatches printed in full

    logic             clk = 1'b0;
    logic             rst_n;
    logic             weighted;
    logic [7:0]       bits;
    logic [WIDTH-1:0] data;
    logic             valid;

    decimator dut (.*);

    always #2.5 clk = ~clk;                  // clk0 at 200 MHz

    // STIMULUS AND EXPECTED OUTPUTS
    logic [7:0] words[$];
    int         expected_clock[$];
    int         expected_data[$];
    logic       mode;

    int failures        = 0;
    int checked         = 0;
    int unknown_outputs = 0;

    // The line buffer is a vector rather than a string, because Icarus 12 reads no string with $fgets
    task automatic read_vectors(input string path);
        int              file;
        logic [8*1024:1] line;
        logic [7:0]      word;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open vector file %s", path);
        if ($fgets(line, file) == 0) $fatal(1, "%s: empty file", path);    // comment line
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%b", word) != 1) $fatal(1, "%s: garbled line '%0s'", path, line);
            words.push_back(word);
        end
        $fclose(file);
        if (words.size() == 0) $fatal(1, "%s: no words", path);
    endtask

    task automatic read_expected(input string path);
        int file, clock, value, fields;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open expected-output file %s", path);
        fields = $fscanf(file, "%d %d\n", clock, value);
        while (fields != -1) begin
            if (fields != 2) $fatal(1, "%s: garbled line after %0d outputs", path, expected_clock.size());
            expected_clock.push_back(clock);
            expected_data.push_back(value);
            fields = $fscanf(file, "%d %d\n", clock, value);
        end
        $fclose(file);
    endtask

    // CHECKS
    function automatic int unknown_bits(input logic [WIDTH:0] value);
        int count = 0;
        for (int i = 0; i <= WIDTH; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic mismatch(input int clock, input logic expected_valid, input int expected_value);
        failures++;
        if (failures <= REPORTED)
            $fdisplay(STDERR, "weighted=%b clock %0d: valid %b data %0d, expected valid %b data %0d",
                      mode, clock, valid, data, expected_valid, expected_value);
    endtask

    // Outputs are sampled half a clock after each rising edge, and the next word is driven then.
    // Unknown bits are counted on valid from reset release and on data from the first strobe.
    task automatic stream(input int length);
        int   pointer = 0;
        bit   strobed = 1'b0;
        logic expected_valid;

        for (int clock = 0; clock < length; clock++) begin
            bits = words[clock];
            @(posedge clk);
            @(negedge clk);

            if (valid === 1'b1) strobed = 1'b1;
            unknown_outputs += unknown_bits({valid, strobed ? data : {WIDTH{1'b0}}});

            expected_valid = pointer < expected_clock.size() && expected_clock[pointer] == clock;
            if (expected_valid) begin
                checked++;
                if (valid !== 1'b1 || data !== WIDTH'(expected_data[pointer]))
                    mismatch(clock, 1'b1, expected_data[pointer]);
                pointer++;
            end else if (valid !== 1'b0) begin
                mismatch(clock, 1'b0, 0);
            end
        end

        if (length == words.size() && pointer != expected_clock.size()) begin
            $fdisplay(STDERR, "weighted=%b: %0d expected outputs lie past the record", mode,
                      expected_clock.size() - pointer);
            failures += expected_clock.size() - pointer;
        end
    endtask

    // valid must be low from the first clock edge under reset
    task automatic reset(input int clocks);
        rst_n = 1'b0;
        bits  = 'x;
        repeat (clocks) begin
            @(negedge clk);
            if (valid !== 1'b0) begin
                failures++;
                $fdisplay(STDERR, "weighted=%b: valid %b under reset", mode, valid);
            end
        end
        weighted = mode;
        rst_n    = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        string vector_path, expected_path;
        int    cut;

        if (!$value$plusargs("vectors=%s", vector_path)) $fatal(1, "no +vectors=FILE");
        if (!$value$plusargs("expected=%s", expected_path)) $fatal(1, "no +expected=FILE");
        if (!$value$plusargs("weighted=%b", mode) || $isunknown(mode)) $fatal(1, "no +weighted=0|1");
        read_vectors(vector_path);
        read_expected(expected_path);

        // Power-up with every input unknown
        rst_n    = 1'bx;
        weighted = 1'bx;
        bits     = 'x;
        repeat (3) @(negedge clk);
        reset(2);

        // First pass, cut off away from a frame boundary, then three clocks of unknown inputs
        // so that the integrators and combs hold X when reset is asserted again
        cut = words.size() / 2 + 2;
        if (cut % 5 == 0) cut++;
        stream(cut);
        bits     = 'x;
        weighted = 1'bx;
        repeat (3) @(negedge clk);
        reset(2);

        // Whole record after the mid-stream reset
        stream(words.size());

        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
