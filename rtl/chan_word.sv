// channel to divider word, N = 24 + frac / 2^20
`timescale 1ns/1ps

module chan_word (
    input  logic  [4:0] chan,    // k, 11..26
    input  logic        tx,      // 1 transmit, 0 receive
    output logic [24:0] n_word   // N x 2^20, integer part 24
);
    // round((LO - 2400) x 2^20 / 100), LO in MHz
    function automatic logic [19:0] frac_of(input int m);
        return 20'((longint'(m) * 1048576 + 50) / 100);
    endfunction

    // LO = 2405 + 5 (k - 11), receive 2 MHz lower
    function automatic logic [19:0] frac_k(input int k, input bit t);
        return frac_of(5 * (k - 11) + (t ? 5 : 3));
    endfunction

    logic [19:0] frac;

    // rom of 16 channels, channel 11 otherwise
    always_comb begin
        frac = frac_k(11, tx);
        for (int k = 11; k <= 26; k++)
            if (chan == 5'(k)) frac = frac_k(k, tx);
    end

    assign n_word = {5'd24, frac};
endmodule
