// chan_word -- channel and RX/TX to the divider's ratio N, as a fixed-point word with 20 fraction bits.
//
//   LO = 2405 + 5 (k - 11) MHz for transmit, 2 MHz lower for receive, k = 11..26
//   N  = LO / 100 MHz = 24 + frac / 2^20,   frac = round((N - 24) 2^20) = round((LO - 2400) 2^20 / 100)
//
// N runs 24.03 (channel 11 receive, frac 31457) to 24.80 (channel 26 transmit, frac 838861). The table is
// evaluated from the equation at elaboration (a ROM of 32 words); chan must be 11..26 (the register block
// refuses any other value), and gives channel 11's word otherwise.
`timescale 1ns/1ps

module chan_word (
    input  logic  [4:0] chan,    // k, 11..26
    input  logic        tx,      // 1 transmit, 0 receive
    output logic [24:0] n_word   // N * 2^20: bits 24..20 the integer part (24), 19..0 frac
);
    // round((LO - 2400) * 2^20 / 100) for LO - 2400 = m, m = 3..80 (integer MHz)
    function automatic logic [19:0] frac_of(input int m);
        return 20'((longint'(m) * 1048576 + 50) / 100);
    endfunction

    function automatic logic [19:0] frac_k(input int k, input bit t);
        return frac_of(5 * (k - 11) + (t ? 5 : 3));
    endfunction

    logic [19:0] frac;

    always_comb begin
        frac = frac_k(11, tx);
        for (int k = 11; k <= 26; k++)
            if (chan == 5'(k)) frac = frac_k(k, tx);
    end

    assign n_word = {5'd24, frac};
endmodule
