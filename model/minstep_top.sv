// ------------------------------------------------------------------------------
// minstep_top.sv   Real-number model behind the control port
// ------------------------------------------------------------------------------

module minstep_top (
    input  logic       rst_n,
    input  logic       ps,
    input  logic       le,
    input  logic       clk,
    input  logic       si,
    input  logic [2:0] a,
    input  logic [4:0] d,
    input  logic       tx_en,
    input  logic [4:0] p,
    input  real        freq_hz,
    output real        s21_db,
    output real        s21_deg,
    output real        s12_db,
    output real        s12_deg,
    output real        s11_db,
    output real        s22_db,
    output logic [4:0] att_state,
    output logic       tx_mode,
    output logic [4:0] phase_state
);

    control port (
        .rst_n       (rst_n),
        .ps          (ps),
        .le          (le),
        .clk         (clk),
        .si          (si),
        .a           (a),
        .d           (d),
        .tx_en       (tx_en),
        .p           (p),
        .att_state   (att_state),
        .tx_mode     (tx_mode),
        .phase_state (phase_state)
    );

    // Icarus 13 can't pass a string parameter down a level, so the model
    // takes its parameter set from +params=FILE, else model/params/tt.params.
    // The attenuator has no phase bits, so phase_state only leaves the port.
    minstep model (
        .d0      (att_state[0]),
        .d1      (att_state[1]),
        .d2      (att_state[2]),
        .d3      (att_state[3]),
        .d4      (att_state[4]),
        .tx_en   (tx_mode),
        .freq_hz (freq_hz),
        .s21_db  (s21_db),
        .s21_deg (s21_deg),
        .s12_db  (s12_db),
        .s12_deg (s12_deg),
        .s11_db  (s11_db),
        .s22_db  (s22_db)
    );

endmodule
