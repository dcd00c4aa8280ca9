// Synthesised top from power-up: reset must clear every unknown, then match the RTL
`timescale 1ns/1ps
module savquad_logic_reset_tb;

    localparam real HALF = 11.682;
    localparam int CYCLES = 1500;
    localparam int OUTPUTS = 50;

    logic P1 = 1'b0;
    logic RST_N = 1'b0;
    logic COMP = 1'bx;
    logic [4:0] TRIM_IN = 5'b01101;
    logic [OUTPUTS-1:0] gates, rtl;

    savquad_logic_gates dut (.P1, .RST_N, .COMP, .TRIM_IN, .SEL(gates[49]), .PA_POL(gates[48]), .PB_POL(gates[47]),
        .Y(gates[46]), .I_DATA(gates[45:26]), .Q_DATA(gates[25:6]), .IQ_VALID(gates[5]), .TRIM(gates[4:0]));
    savquad_logic reference (.P1, .RST_N, .COMP, .TRIM_IN, .SEL(rtl[49]), .PA_POL(rtl[48]), .PB_POL(rtl[47]),
        .Y(rtl[46]), .I_DATA(rtl[45:26]), .Q_DATA(rtl[25:6]), .IQ_VALID(rtl[5]), .TRIM(rtl[4:0]));

    int checks = 0;
    int words = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int seed = 19;

    always #(HALF) P1 = !P1;

    // Reset held for two cycles with the comparator output still unknown
    initial begin
        #(4 * HALF + 3.0) RST_N = 1'b1;
    end

    // Comparator data away from the edges, trim input moving once out of reset
    always @(P1) begin
        if (RST_N) begin
            #($unsigned($random(seed)) % 8000 * 1ps + 2.0);
            COMP = $random(seed);
            TRIM_IN = $random(seed);
        end
    end

    // Every output bit from the end of the first reset cycle on
    always @(P1) begin
        #1.0;
        if ($time > 2 * HALF + 1.5) begin
            checks++;
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if ($isunknown(gates[bit_index])) unknown_outputs++;
            if (RST_N && rtl[5] && P1) words++;
            if (RST_N && rtl !== gates) begin
                failures++;
                if (failures <= 10)
                    $display("%0t: gates %h, RTL %h", $time, gates, rtl);
            end
        end
    end

    initial begin
        #(2 * CYCLES * HALF);
        $display("checks = %0d", checks);
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
