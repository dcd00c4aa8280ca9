// Digital top of savquad: the capacitor sequencer, the down-converter of its decisions and the trim register
module savquad_logic (
    input  logic        P1,
    input  logic        RST_N,
    input  logic        COMP,
    input  logic [4:0]  TRIM_IN,
    output logic        SEL,
    output logic        PA_POL,
    output logic        PB_POL,
    output logic        Y,
    output logic [19:0] I_DATA,
    output logic [19:0] Q_DATA,
    output logic        IQ_VALID,
    output logic [4:0]  TRIM
);

    // Words stay two's complement on unsigned ports because OpenSTA refuses signed ones
    logic signed [19:0] i_word, q_word;

    sequencer capacitor_sequence (.P1, .RST_N, .COMP, .SEL, .PA_POL, .PB_POL, .Y);

    downconverter iq_downconverter (.P1, .RST_N, .DOUT(Y), .I(i_word), .Q(q_word), .VALID(IQ_VALID));

    trim_register trim_code (.P1, .RST_N, .TRIM_IN, .TRIM);

    assign I_DATA = i_word;
    assign Q_DATA = q_word;

endmodule
