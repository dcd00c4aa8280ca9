// Stage-1 trim code, loaded on every P1 rising edge while RST_N is low and held otherwise
module trim_register (
    input  logic       P1,
    input  logic       RST_N,
    input  logic [4:0] TRIM_IN,
    output logic [4:0] TRIM
);

    always_ff @(posedge P1) begin
        if (!RST_N)
            TRIM <= TRIM_IN;
    end

endmodule
