// ------------------------------------------------------------------------------
// sweep_tb.sv   Sweep of the Minstep model over modes, states and frequency
// ------------------------------------------------------------------------------

module sweep_tb;

    localparam int STATES = 32;

    logic [4:0] state;
    logic       tx_en;
    real        freq_hz;
    real        s21_db;
    real        s21_deg;
    real        s12_db;
    real        s12_deg;
    real        s11_db;
    real        s22_db;
    real        fstart = 3.3e9;
    real        fstop  = 3.8e9;
    int         points = 11;

    // No parameter can come from a plusarg, so minstep reads +params=FILE itself.
    minstep dut (
        .d0      (state[0]),
        .d1      (state[1]),
        .d2      (state[2]),
        .d3      (state[3]),
        .d4      (state[4]),
        .tx_en   (tx_en),
        .freq_hz (freq_hz),
        .s21_db  (s21_db),
        .s21_deg (s21_deg),
        .s12_db  (s12_db),
        .s12_deg (s12_deg),
        .s11_db  (s11_db),
        .s22_db  (s22_db)
    );

    // The last point is fstop itself, which fstart + span * 1 may miss by an ulp.
    function automatic real frequency(input int point);
        if (point == points - 1) return fstop;
        return fstart + (fstop - fstart) * point / (points - 1);
    endfunction

    initial begin
        // sweep limits
        void'($value$plusargs("fstart=%f", fstart));
        void'($value$plusargs("fstop=%f", fstop));
        void'($value$plusargs("points=%d", points));
        if (points < 1) $fatal(1, "sweep_tb: +points=%0d, expected 1 or more", points);
        if (points == 1) fstop = fstart;

        // points, TX then RX
        $display("# mode state freq_hz s21_db s21_deg s12_db s12_deg s11_db s22_db");
        for (int mode = 1; mode >= 0; mode--) begin
            for (int k = 0; k < STATES; k++) begin
                for (int point = 0; point < points; point++) begin
                    tx_en   = mode[0];
                    state   = k[4:0];
                    freq_hz = frequency(point);
                    #1;
                    $display("%s %0d %.10e %.10e %.10e %.10e %.10e %.10e %.10e",
                             tx_en ? "tx" : "rx", state, freq_hz,
                             s21_db, s21_deg, s12_db, s12_deg, s11_db, s22_db);
                end
            end
        end
    end

endmodule
