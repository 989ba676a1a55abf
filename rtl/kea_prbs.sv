// kea_prbs: PRBS7/PRBS31 generator, nine bits a word from a given state.
module kea_prbs (
    input  logic        prbs31,
    input  logic [30:0] s,
    output logic [8:0]  bits
);
    always_comb begin
        logic [30:0] r;
        r = s;
        for (int k = 0; k < 9; k++) begin
            if (prbs31) begin
                bits[k] = r[30] ^ r[27];
                r       = {r[29:0], bits[k]};
            end else begin
                bits[k] = r[6] ^ r[5];
                r       = {24'd0, r[5:0], bits[k]};
            end
        end
    end
endmodule
