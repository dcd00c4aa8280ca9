// RTL top: every I/Q word against the reference words of tools/logic_cases.py, then the trim register
`timescale 1ns/1ps
module downconverter_tb;

    localparam real HALF = 11.682;
    localparam int MAX_CYCLES = 16384;
    localparam int MAX_WORDS = 256;
    localparam int RESET_SAMPLES = 2;

    logic P1 = 1'b0;
    logic RST_N = 1'b0;
    logic COMP = 1'b0;
    logic [4:0] TRIM_IN = 5'b10110;
    logic SEL, PA_POL, PB_POL, Y, IQ_VALID;
    logic [19:0] I_DATA, Q_DATA;
    logic [4:0] TRIM;

    savquad_logic dut (.*);

    logic stimulus [MAX_CYCLES];
    logic [39:0] expected [MAX_WORDS];
    int cycles = 0;
    int expected_words = 0;

    int checks = 0;
    int failures = 0;
    int words = 0;
    int seed = 3;

    always #(HALF) P1 = !P1;

    // Case files, read up to their first missing word
    initial begin
        $readmemh("tests/cases/downconverter_comp.hex", stimulus);
        $readmemh("tests/cases/downconverter_iq.hex", expected);
        while (cycles < MAX_CYCLES && !$isunknown(stimulus[cycles])) cycles++;
        while (expected_words < MAX_WORDS && !$isunknown(expected[expected_words])) expected_words++;
    end

    // COMP for edge n settles 2 ns after it and is taken on the next P1 falling edge
    int edge_count = 0;

    always @(posedge P1) begin
        if (RST_N) begin
            #2.0;
            COMP = (edge_count < cycles) ? stimulus[edge_count] : 1'b0;
            edge_count++;
        end else begin
            edge_count = 0;
        end
    end

    // Words on the falling edge while IQ_VALID is high
    bit stream = 1'b1;

    always @(negedge P1) begin
        if (stream && RST_N && IQ_VALID) begin
            checks++;
            if (words >= expected_words) begin
                failures++;
                if (failures <= 10) $display("%0t: word %0d beyond the %0d expected", $time, words, expected_words);
            end else if ({I_DATA, Q_DATA} !== expected[words]) begin
                failures++;
                if (failures <= 10)
                    $display("%0t: word %0d is I %h Q %h, expected I %h Q %h", $time, words, I_DATA, Q_DATA,
                             expected[words][39:20], expected[words][19:0]);
            end
            words++;
        end
    end

    // Trim code held while RST_N is high, whatever TRIM_IN does
    logic [4:0] loaded;

    always @(negedge P1) begin
        if (RST_N) begin
            checks++;
            if (TRIM !== loaded) begin
                failures++;
                if (failures <= 10) $display("%0t: TRIM %b, loaded %b", $time, TRIM, loaded);
            end
            TRIM_IN = $random(seed);
        end
    end

    task automatic reset_with(logic [4:0] code);
        @(negedge P1);
        #3.0 RST_N = 1'b0;
        TRIM_IN = code;
        repeat (2) @(posedge P1);
        #1.0;
        checks++;
        if (TRIM !== code) begin
            failures++;
            $display("%0t: TRIM %b in reset, TRIM_IN %b", $time, TRIM, code);
        end
        loaded = code;

        // Released after a falling edge, as tools/logic_cases.py assumes
        @(negedge P1);
        #3.0 RST_N = 1'b1;
    endtask

    initial begin
        #1.0;
        reset_with(5'b10110);
        repeat (cycles + RESET_SAMPLES + 2) @(posedge P1);
        @(negedge P1);
        stream = 1'b0;
        if (words != expected_words) begin
            failures++;
            $display("%0d words came out, %0d expected", words, expected_words);
        end

        reset_with(5'b01001);
        repeat (40) @(posedge P1);
        reset_with(5'b00000);
        repeat (40) @(posedge P1);

        $display("checks = %0d", checks);
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
