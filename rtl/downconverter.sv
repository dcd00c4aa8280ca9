// Decimating I/Q down-converter of the modulator's decisions, clocked by P1 at fs.
// DOUT is taken as +1 when high and -1 when low and mixed to baseband by the fs/4 sequences,
// I = DOUT * (1, 0, -1, 0) and Q = -DOUT * (0, 1, 0, -1), so a tone above fs/4 comes out at a
// positive frequency of I + jQ. I and Q each run through a third-order cascaded integrator-comb
// decimator by 64 whose 20-bit registers wrap, which is exact because 20 bits hold its full gain.
module downconverter (
    input  logic               P1,
    input  logic               RST_N,
    input  logic               DOUT,
    output logic signed [19:0] I,
    output logic signed [19:0] Q,
    output logic               VALID
);

    logic [1:0] phase;
    logic [5:0] count;
    logic       take;
    logic signed [1:0] sign, i_sample, q_sample;

    // Mixer
    assign sign = DOUT ? 2'sd1 : -2'sd1;

    always_comb begin
        case (phase)
            2'd0:    begin i_sample = sign;  q_sample = '0;    end
            2'd1:    begin i_sample = '0;    q_sample = -sign; end
            2'd2:    begin i_sample = -sign; q_sample = '0;    end
            default: begin i_sample = '0;    q_sample = sign;  end
        endcase
    end

    // Phase and decimation counters
    assign take = &count;

    always_ff @(posedge P1) begin
        if (!RST_N) begin
            phase <= '0;
            count <= '0;
            VALID <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            count <= count + 6'd1;
            VALID <= take;
        end
    end

    cic_decimator i_filter (.P1, .RST_N, .TAKE(take), .SAMPLE(i_sample), .WORD(I));
    cic_decimator q_filter (.P1, .RST_N, .TAKE(take), .SAMPLE(q_sample), .WORD(Q));

endmodule

// Third-order CIC, integrators at fs and combs on the edges where TAKE is high
module cic_decimator (
    input  logic               P1,
    input  logic               RST_N,
    input  logic               TAKE,
    input  logic signed [1:0]  SAMPLE,
    output logic signed [19:0] WORD
);

    localparam int ORDER = 3;

    logic signed [19:0] integrator [ORDER];
    logic signed [19:0] delay [ORDER];
    logic signed [19:0] difference [ORDER + 1];

    // Combs
    always_comb begin
        difference[0] = integrator[ORDER - 1];
        for (int stage = 0; stage < ORDER; stage++)
            difference[stage + 1] = difference[stage] - delay[stage];
    end

    always_ff @(posedge P1) begin
        if (!RST_N) begin
            for (int stage = 0; stage < ORDER; stage++) begin
                integrator[stage] <= '0;
                delay[stage] <= '0;
            end
            WORD <= '0;
        end else begin
            integrator[0] <= integrator[0] + {{18{SAMPLE[1]}}, SAMPLE};
            for (int stage = 1; stage < ORDER; stage++)
                integrator[stage] <= integrator[stage] + integrator[stage - 1];
            if (TAKE) begin
                for (int stage = 0; stage < ORDER; stage++)
                    delay[stage] <= difference[stage];
                WORD <= difference[ORDER];
            end
        end
    end

endmodule
