// ------------------------------------------------------------------------------
// control_reset_tb.sv   Unknown outputs of the control port after reset
// ------------------------------------------------------------------------------

module control_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int CHIPS = 8;

    // ------------------------------------------------------------------------------
    // Chips, one per mode, level of le and kind of the other inputs
    // ------------------------------------------------------------------------------

    // Chip k holds ps = k[0] and le = k[1] through the reset. Chips 4 to 7
    // have clk, si, a, d, tx_en and p at X while hidden is 1, which covers
    // the whole time that rst_n is 0. ps and le stay known from the start of
    // the reset, because the port's reset state depends on them.
    logic       rst_n;
    logic       mode_known;
    logic       hidden;
    logic       toggle;
    logic       clk;
    logic       si;
    logic [4:0] d;
    logic       tx_en;
    logic [4:0] p;

    int    unknown_outputs = 0;
    int    checks          = 0;
    string step;
    event  sample;

    for (genvar k = 0; k < CHIPS; k++) begin : chip
        localparam logic MODE     = k[0];
        localparam logic LEVEL    = k[1];
        localparam bit   X_INPUTS = k[2];

        wire        ps_in    = mode_known ? MODE : 1'bx;
        wire        le_in    = mode_known ? LEVEL ^ toggle : 1'bx;
        wire        hide     = X_INPUTS && hidden;
        wire        clk_in   = hide ? 1'bx : clk;
        wire        si_in    = hide ? 1'bx : si;
        wire [2:0]  a_in     = hide ? 3'bx : 3'd0;
        wire [4:0]  d_in     = hide ? 5'bx : d;
        wire        tx_in    = hide ? 1'bx : tx_en;
        wire [4:0]  p_in     = hide ? 5'bx : p;
        wire [4:0]  att_state;
        wire        tx_mode;
        wire [4:0]  phase_state;

        control dut (
            .rst_n       (rst_n),
            .ps          (ps_in),
            .le          (le_in),
            .clk         (clk_in),
            .si          (si_in),
            .a           (a_in),
            .d           (d_in),
            .tx_en       (tx_in),
            .p           (p_in),
            .att_state   (att_state),
            .tx_mode     (tx_mode),
            .phase_state (phase_state)
        );

        // Icarus 13's $isunknown can read a known concatenation of nets as
        // unknown, so each net is reduced alone and compared with ===.
        always @(sample) begin
            checks += 3;
            if (^att_state === 1'bx) report("att_state", att_state);
            if (^tx_mode === 1'bx) report("tx_mode", {4'd0, tx_mode});
            if (^phase_state === 1'bx) report("phase_state", phase_state);
        end

        task automatic report(input string name, input logic [4:0] value);
            unknown_outputs++;
            $display("UNKNOWN %s: chip with ps = %b, le = %b%s: %s = %b at %0.1f ns",
                     step, MODE, LEVEL, X_INPUTS ? ", other inputs X in reset" : "",
                     name, value, $realtime);
        endtask
    end

    // ------------------------------------------------------------------------------
    // Detector
    // ------------------------------------------------------------------------------

    // The test is worthless if the reduction reads X or Z as known.
    wire [4:0] x_net   = 5'b0x010;
    wire [4:0] z_net   = 5'b1z000;
    wire [4:0] one_net = 5'b10110;

    task automatic test_detector;
        if (^x_net !== 1'bx || ^z_net !== 1'bx || ^one_net === 1'bx)
            $fatal(1, "control_reset_tb: the unknown test misreads %b, %b or %b",
                   x_net, z_net, one_net);
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    task automatic check(input string name);
        step = name;
        -> sample;
        #1;
    endtask

    task automatic clock(input int edges);
        repeat (edges) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
    endtask

    initial begin
        rst_n      = 1'bx;
        mode_known = 1'b0;
        hidden     = 1'b1;
        toggle     = 1'b0;
        clk        = 1'bx;
        si         = 1'bx;
        d          = 5'bx;
        tx_en      = 1'bx;
        p          = 5'bx;
        #5 test_detector();

        // reset from an unknown start
        #5 rst_n   = 1'b0;
        mode_known = 1'b1;
        #10 check("in reset");

        // known inputs ahead of the release
        clk   = 1'b0;
        si    = 1'b0;
        d     = 5'd21;
        tx_en = 1'b1;
        p     = 5'd10;
        #10 hidden = 1'b0;
        #10 check("in reset, inputs known");
        #9 rst_n = 1'b1;
        #1 check("as rst_n rose");
        #10 check("after reset");

        // a word of state 0 for address 0, then one pulse of le
        clock(16);
        #10 check("after 16 clock edges");
        toggle = 1'b1;
        #10 check("le moved");
        toggle = 1'b0;
        #10 check("le back");

        $display("checks = %0d", checks);
        $display("cases = %0d", CHIPS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
