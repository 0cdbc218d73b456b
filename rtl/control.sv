// ------------------------------------------------------------------------------
// control.sv   Control port of Minstep
// ------------------------------------------------------------------------------

module control (
    input  logic       rst_n,        // 0 forces the power-up state
    input  logic       ps,           // 0 parallel, 1 serial
    input  logic       le,           // latch enable
    input  logic       clk,          // serial clock
    input  logic       si,           // serial data
    input  logic [2:0] a,            // chip address, strapped
    input  logic [4:0] d,            // parallel attenuation state
    input  logic       tx_en,        // parallel T/R mode, 1 TX
    input  logic [4:0] p,            // parallel phase state
    output logic [4:0] att_state,
    output logic       tx_mode,
    output logic [4:0] phase_state
);

    localparam int          WORD_BITS = 16;
    localparam logic [4:0]  FULL      = 5'd16;
    localparam logic [4:0]  OVER      = 5'd17;
    localparam logic [10:0] POWER_UP  = {5'd0, 1'b0, 5'd31};   // phase, tx_en, attenuation

    // ------------------------------------------------------------------------------
    // Serial word
    // ------------------------------------------------------------------------------

    // Shifted in LSB first:
    //     bits  0 to  4   attenuation state
    //     bit   5         tx_en
    //     bits  6 to 10   phase state
    //     bits 11 to 13   chip address
    //     bits 14, 15     0
    logic [WORD_BITS-1:0] shift_q;
    logic [4:0]           count_q;   // edges since le fell, held at 17 beyond 16

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) shift_q <= '0;
        else        shift_q <= {si, shift_q[WORD_BITS-1:1]};
    end

    // le's level as two registers: rise_q turns from fall_q as le rises and
    // fall_q follows rise_q as le falls. The count is held clear from them, a
    // clock-to-output delay after le rises, so that word_q and serial_q take
    // word_ok first; a clear straight from le would race them. In reset rise_q
    // takes le's level, so clock edges while le is 1 are never counted.
    logic rise_q;
    logic fall_q;
    logic rise_set_n;
    logic rise_clr_n;
    logic count_clr_n;

    assign rise_set_n  = rst_n | ~le;
    assign rise_clr_n  = rst_n | le;
    assign count_clr_n = rst_n & (rise_q == fall_q);

    always_ff @(posedge le or negedge rise_set_n or negedge rise_clr_n) begin
        if (!rise_clr_n)      rise_q <= 1'b0;
        else if (!rise_set_n) rise_q <= 1'b1;
        else                  rise_q <= ~fall_q;
    end

    always_ff @(negedge le or negedge rst_n) begin
        if (!rst_n) fall_q <= 1'b0;
        else        fall_q <= rise_q;
    end

    always_ff @(posedge clk or negedge count_clr_n) begin
        if (!count_clr_n)         count_q <= '0;
        else if (count_q != OVER) count_q <= count_q + 5'd1;
    end

    logic word_ok;
    assign word_ok = (count_q == FULL) && (shift_q[13:11] == a) && (shift_q[15:14] == 2'b00);

    // ------------------------------------------------------------------------------
    // Word register and source
    // ------------------------------------------------------------------------------

    logic [10:0] word_q;     // the last serial state taken
    logic        serial_q;   // 1: the latch shows word_q, 0: the parallel pins

    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n)             word_q <= POWER_UP;
        else if (ps && word_ok) word_q <= shift_q[10:0];
    end

    // In reset serial_q is cleared only for ps = 0 with le = 1, so that direct
    // control takes over as rst_n rises. Otherwise it is set and the latch
    // shows word_q, which holds the power-up state until le rises.
    logic serial_set_n;
    logic serial_clr_n;

    assign serial_set_n = rst_n | (~ps & le);
    assign serial_clr_n = rst_n | ps | ~le;

    always_ff @(posedge le or negedge serial_set_n or negedge serial_clr_n) begin
        if (!serial_clr_n)      serial_q <= 1'b0;
        else if (!serial_set_n) serial_q <= 1'b1;
        else if (!ps)           serial_q <= 1'b0;
        else if (word_ok)       serial_q <= 1'b1;
    end

    // ------------------------------------------------------------------------------
    // State latch
    // ------------------------------------------------------------------------------

    // Held open on word_q while a serial state is shown, so that only a taken
    // word changes the outputs and no edge of si or clk reaches them. In
    // parallel mode it is open while le is 1. In reset it is open on the
    // power-up state whatever ps and le are.
    logic        gate;
    logic [10:0] next_state;
    logic [10:0] state_q;

    assign gate       = serial_q | (le & ~ps);
    assign next_state = !rst_n   ? POWER_UP
                      : serial_q ? word_q
                      :            {p, tx_en, d};

    always_latch begin
        if (gate) state_q = next_state;
    end

    assign att_state   = state_q[4:0];
    assign tx_mode     = state_q[5];
    assign phase_state = state_q[10:6];

endmodule
