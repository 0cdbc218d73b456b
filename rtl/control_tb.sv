// ------------------------------------------------------------------------------
// control_tb.sv   Self-checking bench of the control port and the model
// ------------------------------------------------------------------------------

module control_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real        HALF       = 10.0;     // 50 MHz serial clock
    localparam real        TOLERANCE  = 1e-9;
    localparam real        F_LOW      = 3.3e9;
    localparam real        F_MID      = 3.55e9;
    localparam real        F_HIGH     = 3.8e9;
    localparam logic [2:0] CHIP       = 3'd5;
    localparam logic [2:0] NEIGHBOUR  = 3'd2;
    localparam logic [4:0] RESET_ATT  = 5'd31;

    // ------------------------------------------------------------------------------
    // Bus and chips
    // ------------------------------------------------------------------------------

    logic       rst_n;
    logic       ps;
    logic       le;
    logic       clk;
    logic       si;
    logic [4:0] d;
    logic       tx_en;
    logic [4:0] p;
    logic [2:0] strap;        // the chip's address, moved for one case
    real        freq_hz;

    real        s21_db;
    real        s21_deg;
    real        s12_db;
    real        s12_deg;
    real        s11_db;
    real        s22_db;
    logic [4:0] att_state;
    logic       tx_mode;
    logic [4:0] phase_state;

    logic [4:0] neighbour_att;
    logic       neighbour_tx;
    logic [4:0] neighbour_phase;

    minstep_top chip (
        .rst_n       (rst_n),
        .ps          (ps),
        .le          (le),
        .clk         (clk),
        .si          (si),
        .a           (strap),
        .d           (d),
        .tx_en       (tx_en),
        .p           (p),
        .freq_hz     (freq_hz),
        .s21_db      (s21_db),
        .s21_deg     (s21_deg),
        .s12_db      (s12_db),
        .s12_deg     (s12_deg),
        .s11_db      (s11_db),
        .s22_db      (s22_db),
        .att_state   (att_state),
        .tx_mode     (tx_mode),
        .phase_state (phase_state)
    );

    // A second chip on the same clk, si and le, strapped to another address
    control neighbour (
        .rst_n       (rst_n),
        .ps          (ps),
        .le          (le),
        .clk         (clk),
        .si          (si),
        .a           (NEIGHBOUR),
        .d           (d),
        .tx_en       (tx_en),
        .p           (p),
        .att_state   (neighbour_att),
        .tx_mode     (neighbour_tx),
        .phase_state (neighbour_phase)
    );

    // ------------------------------------------------------------------------------
    // Reference model, driven straight with the expected state
    // ------------------------------------------------------------------------------

    logic [4:0] expect_att;
    logic       expect_tx;
    logic [4:0] expect_phase;
    logic [4:0] expect_neighbour_att;
    logic       expect_neighbour_tx;
    logic [4:0] expect_neighbour_phase;

    real        ref_s21_db;
    real        ref_s21_deg;
    real        ref_s12_db;
    real        ref_s12_deg;
    real        ref_s11_db;
    real        ref_s22_db;

    minstep reference (
        .d0      (expect_att[0]),
        .d1      (expect_att[1]),
        .d2      (expect_att[2]),
        .d3      (expect_att[3]),
        .d4      (expect_att[4]),
        .tx_en   (expect_tx),
        .freq_hz (freq_hz),
        .s21_db  (ref_s21_db),
        .s21_deg (ref_s21_deg),
        .s12_db  (ref_s12_db),
        .s12_deg (ref_s12_deg),
        .s11_db  (ref_s11_db),
        .s22_db  (ref_s22_db)
    );

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    int    failures = 0;
    int    cases    = 0;
    int    checks   = 0;
    string case_name = "start";

    task automatic begin_case(input string name);
        case_name = name;
        cases++;
    endtask

    // NaN compares unequal, so a model that stopped computing fails too.
    function automatic bit close(input real value, input real wanted);
        return value == wanted || (value - wanted <= TOLERANCE && wanted - value <= TOLERANCE);
    endfunction

    function automatic string compare_real(input string name, input real value, input real wanted);
        if (close(value, wanted)) return "";
        return $sformatf(", %s %.6f against %.6f", name, value, wanted);
    endfunction

    task automatic check(input string step);
        string fault = "";
        checks++;

        // chip
        if (att_state !== expect_att)
            fault = {fault, $sformatf(", att_state %b, expected %b", att_state, expect_att)};
        if (tx_mode !== expect_tx)
            fault = {fault, $sformatf(", tx_mode %b, expected %b", tx_mode, expect_tx)};
        if (phase_state !== expect_phase)
            fault = {fault, $sformatf(", phase_state %b, expected %b", phase_state, expect_phase)};
        fault = {fault, compare_real("s21_db", s21_db, ref_s21_db)};
        fault = {fault, compare_real("s21_deg", s21_deg, ref_s21_deg)};
        fault = {fault, compare_real("s12_db", s12_db, ref_s12_db)};
        fault = {fault, compare_real("s12_deg", s12_deg, ref_s12_deg)};
        fault = {fault, compare_real("s11_db", s11_db, ref_s11_db)};
        fault = {fault, compare_real("s22_db", s22_db, ref_s22_db)};

        // neighbour
        if (neighbour_att !== expect_neighbour_att)
            fault = {fault, $sformatf(", neighbour att_state %b, expected %b",
                                      neighbour_att, expect_neighbour_att)};
        if (neighbour_tx !== expect_neighbour_tx)
            fault = {fault, $sformatf(", neighbour tx_mode %b, expected %b",
                                      neighbour_tx, expect_neighbour_tx)};
        if (neighbour_phase !== expect_neighbour_phase)
            fault = {fault, $sformatf(", neighbour phase_state %b, expected %b",
                                      neighbour_phase, expect_neighbour_phase)};

        if (fault != "") begin
            failures++;
            $display("FAIL %s: %s at %0.1f ns at %.4g GHz%s",
                     case_name, step, $realtime, freq_hz / 1e9, fault);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Expected states
    // ------------------------------------------------------------------------------

    task automatic expect_chip(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        expect_att   = att;
        expect_tx    = tx;
        expect_phase = phase;
    endtask

    task automatic expect_neighbour(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        expect_neighbour_att   = att;
        expect_neighbour_tx    = tx;
        expect_neighbour_phase = phase;
    endtask

    task automatic expect_both(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        expect_chip(att, tx, phase);
        expect_neighbour(att, tx, phase);
    endtask

    // ------------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------------

    task automatic set_pins(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        d     = att;
        tx_en = tx;
        p     = phase;
    endtask

    // ps and le are set first and held through the reset.
    task automatic reset(input logic mode, input logic enable);
        ps = mode;
        le = enable;
        #5 rst_n = 1'b0;
        expect_both(RESET_ATT, 1'b0, 5'd0);
        #5 check("in reset");
        rst_n = 1'b1;
        #5;
    endtask

    task automatic write_direct(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        set_pins(att, tx, phase);
        expect_both(att, tx, phase);
        #5 check($sformatf("direct state %0d, tx %b, phase %0d", att, tx, phase));
    endtask

    task automatic write_latched(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        string step = $sformatf("latched state %0d, tx %b, phase %0d", att, tx, phase);
        set_pins(att, tx, phase);
        #5 check({step, ", pins set, le at 0"});
        le = 1'b1;
        expect_both(att, tx, phase);
        #5 check({step, ", le at 1"});
        #15 le = 1'b0;
        #5 set_pins(~att, ~tx, ~phase);
        #5 check({step, ", pins moved after le fell"});
    endtask

    // ------------------------------------------------------------------------------
    // Serial words
    // ------------------------------------------------------------------------------

    function automatic logic [15:0] word(input logic [4:0] att, input logic tx, input logic [4:0] phase,
                                         input logic [2:0] address, input logic [1:0] top = 2'b00);
        return {top, address, phase, tx, att};
    endfunction

    // LSB first; si moves on the falling edge of clk.
    task automatic shift(input logic [31:0] bits, input int edges);
        for (int i = 0; i < edges; i++) begin
            si = bits[i];
            #HALF clk = 1'b1;
            #HALF clk = 1'b0;
        end
    endtask

    // A pulse on le, checked while le is 1 and after it falls. The words that
    // should load are loaded into the expected states as le rises.
    task automatic strobe(input string step, input logic [15:0] taken, input bit chip_takes,
                          input bit neighbour_takes);
        #HALF le = 1'b1;
        if (chip_takes) expect_chip(taken[4:0], taken[5], taken[10:6]);
        if (neighbour_takes) expect_neighbour(taken[4:0], taken[5], taken[10:6]);
        #5 check({step, ", le at 1"});
        #15 le = 1'b0;
        #5 check({step, ", after le fell"});
    endtask

    task automatic send(input string step, input logic [15:0] bits, input bit chip_takes,
                        input bit neighbour_takes);
        shift({16'd0, bits}, 16);
        strobe(step, bits, chip_takes, neighbour_takes);
    endtask

    task automatic send_to_chip(input logic [4:0] att, input logic tx, input logic [4:0] phase);
        send($sformatf("word for state %0d, tx %b, phase %0d", att, tx, phase),
             word(att, tx, phase, strap), 1'b1, strap == NEIGHBOUR);
    endtask

    // Edges while le is 1 must leave both the state and the next count alone.
    task automatic edges_with_le_high(input string step, input logic [31:0] bits, input int edges);
        le = 1'b1;
        #5 check({step, ", le rose"});
        shift(bits, edges);
        #5 check({step, ", clocked with le at 1"});
        le = 1'b0;
        #5 check({step, ", le fell"});
    endtask

    // ------------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------------

    logic [15:0] bits;
    real         frequencies [3] = '{F_LOW, F_MID, F_HIGH};

    // Most cases start from a reset, so that a failure does not carry into
    // the next. The cases of ps changes and le pulses keep a serial word in
    // their history, as a host that mixes modes would.
    // rst_n falls after time 0, so that no process can miss its edge.
    initial begin
        rst_n   = 1'bx;
        ps      = 1'b0;
        le      = 1'b0;
        clk     = 1'b0;
        si      = 1'b0;
        strap   = CHIP;
        freq_hz = F_MID;
        set_pins(5'd0, 1'b1, 5'd21);
        expect_both(RESET_ATT, 1'b0, 5'd0);
        #1 rst_n = 1'b0;
        #5 check("power-up");

        // reset states
        begin_case("state after a reset with le = 0, parallel");
        reset(1'b0, 1'b0);
        check("after reset");
        set_pins(5'd3, 1'b1, 5'd7);
        #5 check("pins moved, le at 0");
        le = 1'b1;
        expect_both(5'd3, 1'b1, 5'd7);
        #5 check("first le");
        le = 1'b0;

        begin_case("state after a reset with le = 0, serial");
        reset(1'b1, 1'b0);
        check("after reset");
        set_pins(5'd3, 1'b1, 5'd7);
        #5 check("pins moved");
        strobe("le with no word", 16'd0, 1'b0, 1'b0);
        send_to_chip(5'd6, 1'b0, 5'd2);

        begin_case("direct control right after reset");
        set_pins(5'd12, 1'b1, 5'd9);
        reset(1'b0, 1'b1);
        expect_both(5'd12, 1'b1, 5'd9);
        #1 check("as rst_n rose");
        write_direct(5'd13, 1'b0, 5'd10);

        // the three modes
        begin_case("direct, every state in RX and TX");
        reset(1'b0, 1'b1);
        for (int tx = 0; tx < 2; tx++)
            for (int state = 0; state < 32; state++)
                write_direct(state[4:0], tx[0], 5'(31 - state));

        begin_case("latched");
        reset(1'b0, 1'b0);
        write_latched(5'd1, 1'b0, 5'd1);
        write_latched(5'd2, 1'b1, 5'd2);
        write_latched(5'd4, 1'b0, 5'd4);
        write_latched(5'd8, 1'b1, 5'd8);
        write_latched(5'd16, 1'b0, 5'd16);
        write_latched(5'd27, 1'b1, 5'd0);

        begin_case("serial");
        reset(1'b1, 1'b0);
        send_to_chip(5'd1, 1'b0, 5'd0);
        send_to_chip(5'd2, 1'b1, 5'd1);
        send_to_chip(5'd4, 1'b0, 5'd2);
        send_to_chip(5'd8, 1'b1, 5'd4);
        send_to_chip(5'd16, 1'b0, 5'd8);
        send_to_chip(5'd0, 1'b1, 5'd16);
        send_to_chip(5'd31, 1'b0, 5'd31);
        send_to_chip(5'd10, 1'b1, 5'd21);

        // words that must be ignored
        begin_case("word for another address on a shared bus");
        reset(1'b1, 1'b0);
        for (int address = 0; address < 8; address++)
            send($sformatf("word for address %0d", address), word(5'd3, 1'b1, 5'd5, address[2:0]),
                 address == CHIP, address == NEIGHBOUR);
        send("word for the neighbour", word(5'd20, 1'b0, 5'd11, NEIGHBOUR), 1'b0, 1'b1);
        send("word for the chip", word(5'd6, 1'b1, 5'd12, CHIP), 1'b1, 1'b0);

        // The 15 edges carry bits 1 to 15 of a word whose bit 0 is 0, so the
        // shift register then holds the whole word and only the count differs.
        begin_case("word of 15 clock edges");
        reset(1'b1, 1'b0);
        send_to_chip(5'd9, 1'b0, 5'd3);
        bits = word(5'd22, 1'b1, 5'd6, CHIP);
        shift({17'd0, bits[15:1]}, 15);
        strobe("15 edges", bits, 1'b0, 1'b0);
        send_to_chip(5'd22, 1'b1, 5'd6);

        begin_case("word of 17 clock edges");
        reset(1'b1, 1'b0);
        send_to_chip(5'd9, 1'b0, 5'd3);
        bits = word(5'd5, 1'b0, 5'd17, CHIP);
        shift({15'd0, bits, 1'b1}, 17);
        strobe("17 edges", bits, 1'b0, 1'b0);
        send_to_chip(5'd5, 1'b0, 5'd17);

        begin_case("bit 14 set");
        reset(1'b1, 1'b0);
        send("bit 14", word(5'd7, 1'b0, 5'd1, CHIP, 2'b01), 1'b0, 1'b0);
        send_to_chip(5'd7, 1'b0, 5'd1);

        begin_case("bit 15 set");
        reset(1'b1, 1'b0);
        send("bit 15", word(5'd7, 1'b0, 5'd1, CHIP, 2'b10), 1'b0, 1'b0);
        send_to_chip(5'd7, 1'b0, 5'd1);

        begin_case("bits 14 and 15 set");
        reset(1'b1, 1'b0);
        send("bits 14 and 15", word(5'd7, 1'b0, 5'd1, CHIP, 2'b11), 1'b0, 1'b0);
        send_to_chip(5'd7, 1'b0, 5'd1);

        // Five edges with le at 1 and eleven after it fell leave a whole word
        // in the shift register, which must not load.
        begin_case("clock edges while le is 1 before a word");
        reset(1'b1, 1'b0);
        send_to_chip(5'd9, 1'b0, 5'd3);
        bits = word(5'd14, 1'b1, 5'd30, CHIP);
        edges_with_le_high("5 edges", {16'd0, bits}, 5);
        shift({21'd0, bits[15:5]}, 11);
        strobe("11 edges after le fell", bits, 1'b0, 1'b0);
        edges_with_le_high("3 edges", 32'hffff_ffff, 3);
        send("16 edges after le fell", bits, 1'b1, 1'b0);

        begin_case("clock edges while le is 1 after a word");
        reset(1'b1, 1'b0);
        bits = word(5'd25, 1'b0, 5'd13, CHIP);
        shift({16'd0, bits}, 16);
        #HALF le = 1'b1;
        expect_chip(5'd25, 1'b0, 5'd13);
        #5 check("word taken");
        shift({16'd0, word(5'd0, 1'b1, 5'd0, CHIP)}, 16);
        #5 check("16 edges with le at 1");
        le = 1'b0;
        #5 check("le fell");
        send_to_chip(5'd19, 1'b1, 5'd26);

        // le held at 1 through the reset: ten edges before it falls and six
        // after leave a whole word that must not load.
        begin_case("clock edges while le is 1 from a reset");
        reset(1'b1, 1'b1);
        bits = word(5'd6, 1'b1, 5'd21, CHIP);
        shift({16'd0, bits}, 10);
        #5 check("10 edges with le at 1");
        le = 1'b0;
        #5 check("le fell");
        shift({26'd0, bits[15:10]}, 6);
        strobe("6 edges after le fell", bits, 1'b0, 1'b0);
        send_to_chip(5'd6, 1'b1, 5'd21);

        // Address 0 with the shift register cleared by the reset is the word
        // of state 0, which a transparent serial path would show.
        begin_case("change of ps with le at 1 after a reset");
        strap = 3'd0;
        set_pins(5'd0, 1'b1, 5'd0);
        reset(1'b1, 1'b1);
        check("after reset");
        ps = 1'b0;
        #5 check("ps to 0");
        ps = 1'b1;
        #5 check("ps back to 1");
        ps = 1'b0;
        #5 check("ps to 0 again");
        le = 1'b0;
        #5 check("le fell");
        strap = CHIP;

        // A serial word, then parallel mode, then serial mode again
        begin_case("change of ps from 1 to 0 with le at 0");
        reset(1'b1, 1'b0);
        send_to_chip(5'd11, 1'b1, 5'd14);
        set_pins(5'd24, 1'b0, 5'd3);
        ps = 1'b0;
        #5 check("ps to 0");
        le = 1'b1;
        expect_both(5'd24, 1'b0, 5'd3);
        #5 check("first le in parallel mode");
        le = 1'b0;
        #5;

        begin_case("change of ps from 0 to 1 with le at 0");
        write_latched(5'd18, 1'b1, 5'd20);
        ps = 1'b1;
        #5 check("ps to 1");
        strobe("first le in serial mode, no word", 16'd0, 1'b0, 1'b0);
        send_to_chip(5'd29, 1'b0, 5'd15);

        begin_case("le pulses with no clock");
        reset(1'b1, 1'b0);
        for (int pulse = 1; pulse <= 3; pulse++)
            strobe($sformatf("pulse %0d after a reset", pulse), 16'd0, 1'b0, 1'b0);
        send_to_chip(5'd26, 1'b1, 5'd5);
        for (int pulse = 1; pulse <= 3; pulse++)
            strobe($sformatf("pulse %0d after a word", pulse), 16'd0, 1'b0, 1'b0);
        send_to_chip(5'd21, 1'b0, 5'd18);

        // No clock edge came after the serial word, so no pulse of le may
        // bring it back once a parallel state has replaced it.
        begin_case("le pulses with no clock after a parallel state");
        reset(1'b1, 1'b0);
        send_to_chip(5'd17, 1'b0, 5'd9);
        ps = 1'b0;
        write_latched(5'd2, 1'b1, 5'd4);
        ps = 1'b1;
        for (int pulse = 1; pulse <= 3; pulse++)
            strobe($sformatf("pulse %0d in serial mode", pulse), 16'd0, 1'b0, 1'b0);
        send_to_chip(5'd15, 1'b1, 5'd31);

        begin_case("reset in the middle of a word");
        reset(1'b1, 1'b0);
        send_to_chip(5'd23, 1'b1, 5'd27);
        bits = word(5'd4, 1'b0, 5'd8, CHIP);
        shift({16'd0, bits}, 8);
        rst_n = 1'b0;
        expect_both(RESET_ATT, 1'b0, 5'd0);
        #5 check("in reset");
        rst_n = 1'b1;
        #5 check("after reset");
        shift({24'd0, bits[15:8]}, 8);
        strobe("rest of the word", bits, 1'b0, 1'b0);
        send_to_chip(5'd4, 1'b0, 5'd8);

        // one state per bit in RX, and both ends of the range in TX
        begin_case("states at three frequencies");
        reset(1'b0, 1'b1);
        for (int k = 0; k < 7; k++) begin
            write_direct(k < 5 ? 5'(1 << k) : k == 5 ? 5'd0 : 5'd31, k >= 5, 5'd0);
            foreach (frequencies[point]) begin
                freq_hz = frequencies[point];
                #5 check($sformatf("state %0d, tx %b", expect_att, expect_tx));
            end
            freq_hz = F_MID;
        end

        $display("checks = %0d", checks);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
