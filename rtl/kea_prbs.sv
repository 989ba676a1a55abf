// kea_prbs: PRBS7 / PRBS31 generator, 9 bits a word in parallel.
//
// PRBS7 (x^7 + x^6 + 1): state s[6:0], seed all ones; for each bit b = s[6] ^ s[5]
// is output and s = {s[5:0], b}.  The first bit out is the b computed from the seed.
// PRBS31 (x^31 + x^28 + 1): state s[30:0], seed all ones; b = s[30] ^ s[27],
// s = {s[29:0], b}.  PRBS7 uses the low 7 bits of the state.
// bits[k] is the k-th bit out from state s; st[k] is the state after k bits.
module kea_prbs (
    input  logic             prbs31,
    input  logic [30:0]      s,
    output logic [8:0]       bits,
    output logic [9:0][30:0] st
);
    always_comb begin
        logic [30:0] r;
        r     = s;
        st[0] = s;
        for (int k = 0; k < 9; k++) begin
            if (prbs31) begin
                bits[k] = r[30] ^ r[27];
                r       = {r[29:0], bits[k]};
            end else begin
                bits[k] = r[6] ^ r[5];
                r       = {24'd0, r[5:0], bits[k]};
            end
            st[k+1] = r;
        end
    end
endmodule
