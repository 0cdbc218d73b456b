// ------------------------------------------------------------------------------
// minstep.sv   Real-number model of the attenuator and T/R switch
// ------------------------------------------------------------------------------

module minstep #(
    parameter string CORNER     = "tt",
    parameter string PARAM_DIR  = "model/params",
    parameter string PARAM_FILE = ""
) (
    input  logic d0,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    input  logic d4,
    input  logic tx_en,
    input  real  freq_hz,
    output real  s21_db,
    output real  s21_deg,
    output real  s12_db,
    output real  s12_deg,
    output real  s11_db,
    output real  s22_db
);

    // Icarus allows no real member in a struct, so a complex number holds the
    // bit patterns of its two reals, which $realtobits and $bitstoreal keep exact.
    typedef struct packed {
        bit [63:0] re;
        bit [63:0] im;
    } complex_t;

    typedef struct packed {
        complex_t s11;
        complex_t s21;
        complex_t s12;
        complex_t s22;
    } sparams_t;

    // ABCD matrix normalised to 50 ohm: b = B / Z0, c = C Z0
    typedef struct packed {
        complex_t a;
        complex_t b;
        complex_t c;
        complex_t d;
    } abcd_t;

    localparam int  IND_RFC    = 32;
    localparam int  IND_COM    = 33;
    localparam int  SPDT_TX    = 34;
    localparam int  SPDT_RX    = 35;
    localparam int  BLOCKS     = 36;
    localparam int  MAX_POINTS = 101;
    localparam int  LINE_WORDS = 9;
    localparam real PI         = 3.14159265358979323846;

    // ------------------------------------------------------------------------------
    // Complex arithmetic
    // ------------------------------------------------------------------------------

    function automatic complex_t cplx(input real re, input real im);
        complex_t z;
        z.re = $realtobits(re);
        z.im = $realtobits(im);
        return z;
    endfunction

    function automatic complex_t cadd(input complex_t x, input complex_t y);
        return cplx($bitstoreal(x.re) + $bitstoreal(y.re), $bitstoreal(x.im) + $bitstoreal(y.im));
    endfunction

    function automatic complex_t csub(input complex_t x, input complex_t y);
        return cplx($bitstoreal(x.re) - $bitstoreal(y.re), $bitstoreal(x.im) - $bitstoreal(y.im));
    endfunction

    function automatic complex_t cscale(input complex_t x, input real k);
        return cplx(k * $bitstoreal(x.re), k * $bitstoreal(x.im));
    endfunction

    function automatic complex_t cmul(input complex_t x, input complex_t y);
        real xr = $bitstoreal(x.re);
        real xi = $bitstoreal(x.im);
        real yr = $bitstoreal(y.re);
        real yi = $bitstoreal(y.im);
        return cplx(xr * yr - xi * yi, xr * yi + xi * yr);
    endfunction

    function automatic complex_t cdiv(input complex_t x, input complex_t y);
        real xr   = $bitstoreal(x.re);
        real xi   = $bitstoreal(x.im);
        real yr   = $bitstoreal(y.re);
        real yi   = $bitstoreal(y.im);
        real norm = yr * yr + yi * yi;
        return cplx((xr * yr + xi * yi) / norm, (xi * yr - xr * yi) / norm);
    endfunction

    function automatic real cabs(input complex_t z);
        return $hypot($bitstoreal(z.re), $bitstoreal(z.im));
    endfunction

    function automatic real db(input complex_t z);
        return 20.0 * $log10(cabs(z));
    endfunction

    // atan2 gives -180 for a negative real with a zero of either sign.
    function automatic real deg(input complex_t z);
        real angle = $atan2($bitstoreal(z.im), $bitstoreal(z.re)) * 180.0 / PI;
        return angle <= -180.0 ? angle + 360.0 : angle;
    endfunction

    // ------------------------------------------------------------------------------
    // Two-port conversions
    // ------------------------------------------------------------------------------

    function automatic abcd_t to_abcd(input sparams_t s);
        complex_t one     = cplx(1.0, 0.0);
        complex_t s12_s21 = cmul(s.s12, s.s21);
        complex_t two_s21 = cscale(s.s21, 2.0);
        abcd_t    m;
        m.a = cdiv(cadd(cmul(cadd(one, s.s11), csub(one, s.s22)), s12_s21), two_s21);
        m.b = cdiv(csub(cmul(cadd(one, s.s11), cadd(one, s.s22)), s12_s21), two_s21);
        m.c = cdiv(csub(cmul(csub(one, s.s11), csub(one, s.s22)), s12_s21), two_s21);
        m.d = cdiv(cadd(cmul(csub(one, s.s11), cadd(one, s.s22)), s12_s21), two_s21);
        return m;
    endfunction

    function automatic complex_t abcd_sum(input abcd_t m);
        return cadd(cadd(m.a, m.b), cadd(m.c, m.d));
    endfunction

    function automatic sparams_t to_sparams(input abcd_t m);
        complex_t sum = abcd_sum(m);
        sparams_t s;
        s.s11 = cdiv(csub(cadd(m.a, m.b), cadd(m.c, m.d)), sum);
        s.s21 = cdiv(cplx(2.0, 0.0), sum);
        s.s12 = cdiv(cscale(csub(cmul(m.a, m.d), cmul(m.b, m.c)), 2.0), sum);
        s.s22 = cdiv(csub(cadd(m.b, m.d), cadd(m.a, m.c)), sum);
        return s;
    endfunction

    function automatic abcd_t chain(input abcd_t x, input abcd_t y);
        abcd_t m;
        m.a = cadd(cmul(x.a, y.a), cmul(x.b, y.c));
        m.b = cadd(cmul(x.a, y.b), cmul(x.b, y.d));
        m.c = cadd(cmul(x.c, y.a), cmul(x.d, y.c));
        m.d = cadd(cmul(x.c, y.b), cmul(x.d, y.d));
        return m;
    endfunction

    // Weights 1 - t and t return either end point exactly.
    function automatic complex_t lerp(input complex_t low, input complex_t high, input real t);
        return cadd(cscale(low, 1.0 - t), cscale(high, t));
    endfunction

    // ------------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------------

    string    path;
    string    corner;
    int       fd;
    int       line_number;
    string    words [LINE_WORDS];
    int       word_count;
    int       points;
    real      grid [MAX_POINTS];
    sparams_t blocks [BLOCKS][MAX_POINTS];
    bit       loaded;

    function automatic string block_name(input int index);
        case (index)
            IND_RFC: return "ind_rfc";
            IND_COM: return "ind_com";
            SPDT_TX: return "spdt_tx";
            SPDT_RX: return "spdt_rx";
            default: return $sformatf("core_%02d", index);
        endcase
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Icarus reads "\r" as a plain r, so the carriage return is given as a number.
    function automatic bit is_blank(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == 8'h0d;
    endfunction

    function automatic bit is_integer(input string word);
        if (word.len() == 0) return 0;
        for (int i = 0; i < word.len(); i++)
            if (!is_digit(word[i])) return 0;
        return 1;
    endfunction

    // Sign, digits with at most one point, then an optional exponent
    function automatic bit is_number(input string word);
        int i      = 0;
        int digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            if (i == word.len() || !is_digit(word[i])) return 0;
            while (i < word.len() && is_digit(word[i])) i++;
        end
        return i == word.len();
    endfunction

    // Icarus crashes on a string method of an array element, so each word is
    // passed by value first.
    function automatic real to_real(input string word);
        return word.atoreal();
    endfunction

    function automatic int to_int(input string word);
        return word.atoi();
    endfunction

    task automatic fail(input string fault);
        $fatal(1, "minstep: %s: line %0d: %s", path, line_number, fault);
    endtask

    // Words beyond LINE_WORDS are counted but not kept.
    task automatic split(input string line);
        int start = -1;
        word_count = 0;
        for (int i = 0; i <= line.len(); i++) begin
            if (i < line.len() && !is_blank(line[i])) begin
                if (start < 0) start = i;
            end else if (start >= 0) begin
                if (word_count < LINE_WORDS) words[word_count] = line.substr(start, i - 1);
                word_count++;
                start = -1;
            end
        end
    endtask

    task automatic next_line(output bit found);
        string line;
        found = 0;
        while (!found && $fgets(line, fd) != 0) begin
            line_number++;
            split(line);
            found = word_count > 0 && words[0][0] != "#";
        end
    endtask

    task automatic expect_line(input string what);
        bit found;
        next_line(found);
        if (!found) $fatal(1, "minstep: %s: file ends before %s", path, what);
    endtask

    task automatic read_point(input int index, input int point);
        real      freq;
        sparams_t s;

        expect_line($sformatf("point %0d of block %s", point + 1, block_name(index)));
        if (word_count != LINE_WORDS)
            fail($sformatf("holds %0d values, expected %0d", word_count, LINE_WORDS));
        for (int i = 0; i < LINE_WORDS; i++)
            if (!is_number(words[i])) fail($sformatf("'%s' is not a number", words[i]));

        // frequency
        freq = to_real(words[0]);
        if (index == 0) begin
            if (point > 0 && !(freq > grid[point - 1]))
                fail($sformatf("frequency %.10g Hz does not increase", freq));
            grid[point] = freq;
        end else if (freq != grid[point]) begin
            fail($sformatf("frequency %.10g Hz differs from block core_00's %.10g Hz",
                           freq, grid[point]));
        end

        // S11 S21 S12 S22
        s.s11 = cplx(to_real(words[1]), to_real(words[2]));
        s.s21 = cplx(to_real(words[3]), to_real(words[4]));
        s.s12 = cplx(to_real(words[5]), to_real(words[6]));
        s.s22 = cplx(to_real(words[7]), to_real(words[8]));
        if (cabs(s.s21) == 0.0) fail("S21 is zero, which has no ABCD matrix");
        blocks[index][point] = s;
    endtask

    task automatic load;
        bit found;

        // file name
        if (PARAM_FILE != "") path = PARAM_FILE;
        else if (!$value$plusargs("params=%s", path)) path = {PARAM_DIR, "/", CORNER, ".params"};
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "minstep: %s: can't open the parameter file", path);
        line_number = 0;

        // header, corner and points
        expect_line("the header line");
        if (word_count != 2 || words[0] != "minstep_params" || words[1] != "1")
            fail("header is not 'minstep_params 1'");
        expect_line("the corner line");
        if (word_count != 2 || words[0] != "corner") fail("expected 'corner NAME'");
        corner = words[1];
        expect_line("the points line");
        if (word_count != 2 || words[0] != "points" || !is_integer(words[1]))
            fail("expected 'points N'");
        points = to_int(words[1]);
        if (points < 2 || points > MAX_POINTS)
            fail($sformatf("points %0d, expected 2 to %0d", points, MAX_POINTS));

        // blocks
        for (int index = 0; index < BLOCKS; index++) begin
            expect_line($sformatf("block %s", block_name(index)));
            if (word_count == 2 && words[0] == "block" && words[1] != block_name(index))
                fail($sformatf("block %s where %s was expected", words[1], block_name(index)));
            if (word_count != 2 || words[0] != "block")
                fail($sformatf("expected 'block %s'", block_name(index)));
            for (int point = 0; point < points; point++) read_point(index, point);
        end

        // end
        expect_line("'end'");
        if (word_count != 1 || words[0] != "end") fail("expected 'end' after block spdt_rx");
        next_line(found);
        if (found) fail("text after 'end'");
        $fclose(fd);

        $display("# minstep: %s: corner %s, %0d points from %.10g to %.10g Hz",
                 path, corner, points, grid[0], grid[points - 1]);
        loaded = 1;
    endtask

    initial load();

    // ------------------------------------------------------------------------------
    // Cascade at the asked frequency
    // ------------------------------------------------------------------------------

    function automatic sparams_t interpolate(input sparams_t low, input sparams_t high,
                                             input real t);
        sparams_t s;
        s.s11 = lerp(low.s11, high.s11, t);
        s.s21 = lerp(low.s21, high.s21, t);
        s.s12 = lerp(low.s12, high.s12, t);
        s.s22 = lerp(low.s22, high.s22, t);
        return s;
    endfunction

    task automatic hold_nan;
        real nan = $bitstoreal(64'h7ff8_0000_0000_0000);
        s21_db  = nan;
        s21_deg = nan;
        s12_db  = nan;
        s12_deg = nan;
        s11_db  = nan;
        s22_db  = nan;
    endtask

    task automatic update;
        logic [4:0] state = {d4, d3, d2, d1, d0};
        int         path_blocks [4];
        int         low;
        real        t;
        sparams_t   s;
        abcd_t      total;

        // A bench may drive the controls later in time step 0 than the model
        // loads, so unknown controls then leave the outputs NaN instead of stopping.
        // Icarus finds every concatenation unknown, so each is tested alone.
        if ($isunknown(state) || $isunknown(tx_en)) begin
            if ($time == 0) begin
                hold_nan();
                return;
            end
            $fatal(1, "minstep: d4..d0 = %b, tx_en = %b at time %0t: a control is X or Z",
                   state, tx_en, $time);
        end
        if (!(freq_hz >= grid[0] && freq_hz <= grid[points - 1]))
            $fatal(1, "minstep: %.10g Hz lies outside the grid of %s, %.10g to %.10g Hz",
                   freq_hz, path, grid[0], grid[points - 1]);

        // grid interval
        low = 0;
        while (freq_hz > grid[low + 1]) low++;
        t = (freq_hz - grid[low]) / (grid[low + 1] - grid[low]);

        // RFC to the selected port. The core is drawn as one flat cell whose
        // bits couple through the drawn line, so it is one block per state.
        path_blocks = '{IND_RFC, int'(state), IND_COM, tx_en ? SPDT_TX : SPDT_RX};
        total.a = cplx(1.0, 0.0);
        total.b = cplx(0.0, 0.0);
        total.c = cplx(0.0, 0.0);
        total.d = cplx(1.0, 0.0);
        foreach (path_blocks[i]) begin
            s = interpolate(blocks[path_blocks[i]][low], blocks[path_blocks[i]][low + 1], t);
            if (cabs(s.s21) == 0.0)
                $fatal(1, "minstep: %s: S21 of block %s is zero at %.10g Hz",
                       path, block_name(path_blocks[i]), freq_hz);
            total = chain(total, to_abcd(s));
        end
        if (cabs(abcd_sum(total)) == 0.0)
            $fatal(1, "minstep: %s: the cascade has no S-parameters at %.10g Hz", path, freq_hz);
        s = to_sparams(total);

        s21_db  = db(s.s21);
        s21_deg = deg(s.s21);
        s12_db  = db(s.s12);
        s12_deg = deg(s.s12);
        s11_db  = db(s.s11);
        s22_db  = db(s.s22);
    endtask

    always @(d0, d1, d2, d3, d4, tx_en, freq_hz, loaded)
        if (loaded) update();

endmodule
