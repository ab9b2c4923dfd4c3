// -----------------------------------------------------------------------------
// pll_analog.sv   Real-number models of the PLL's analog blocks
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

// The blocks share one event loop, because the divider's edges are phase
// crossings of an oscillator driven by the filter. Between two events every
// input is constant, so the loop integrates ahead to the next event (or to the
// crossing that comes first) and then waits for it.
module pll_analog (
    input  logic [4:0]  band,
    input  logic [4:0]  ndiv,
    input  logic [8:0]  qerr,
    input  int          code_bits,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    input  logic        vco_en,
    input  logic        div_en,
    input  logic        cp_en,
    input  logic        park,
    input  logic [4:0]  fresh_ndiv,
    input  logic [8:0]  fresh_qerr,
    output logic        fresh_rst_n,
    output logic        clk_ref,
    output logic        divout,
    output real         vctrl,
    output real         fvco,
    output real         time_error
);

    // =========================================================================
    // Parameters of the corner
    // =========================================================================
    localparam int BANDS      = 32;
    localparam int MAX_POINTS = 16;

    string corner;
    real   vdd, vmid, fref;
    int    points;
    real   vgrid           [MAX_POINTS];
    real   inverse_spacing [MAX_POINTS];
    real   band_freq       [BANDS][MAX_POINTS];
    real   band_cvar       [BANDS][MAX_POINTS];
    real   icp_up, icp_dn, ioffset, ileak;
    real   pfd_reset, div_delay, dac_lsb, dac_window;
    real   dac_period, dac_vtable, dac_slope;
    real   r1, c1, c2, r3, c3, rpark, vco_start;
    real   g1, g3, gpark;

    // DAC charge by code, sunk over one window of dac_window periods of dac_period
    localparam int CODE_MIN = -128;
    localparam int CODES    = 256;
    localparam int ROW      = 16;
    real   dac_charge [CODES];
    bit    charge_seen [CODES];

    // Parameter file
    int    freq_length [BANDS];
    int    cvar_length [BANDS];
    bit    seen [string];
    string file_name;
    int    file_line;

    function automatic void file_error(string message);
        if (file_line > 0)
            $fatal(1, "pll_analog: %s line %0d: %s", file_name, file_line, message);
        $fatal(1, "pll_analog: %s: %s", file_name, message);
    endfunction

    function automatic real to_number(string word);
        real   value;
        string rest;
        int    count;
        byte   first;
        first = word.getc(0);
        count = $sscanf(word, "%g%s", value, rest);
        // $sscanf gives -1 when the word ends right after the number
        if ((count != 1 && count != -1)
            || !(first inside {"+", "-", ".", ["0":"9"]}))
            file_error($sformatf("'%s' is not a number", word));
        return value;
    endfunction

    function automatic int to_index(string word, int limit);
        real value;
        value = to_number(word);
        if (value != $floor(value) || value < 0 || value >= limit)
            file_error($sformatf("'%s' is not an index below %0d", word, limit));
        return int'(value);
    endfunction

    function automatic void split(string line, ref string words[$]);
        string word;
        byte   c;
        words.delete();
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            c = line.getc(i);
            if (c == "#") break;
            if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(c)};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    function automatic real scalar(ref string words[$]);
        if (words.size() != 2)
            file_error($sformatf("%s takes one value", words[0]));
        return to_number(words[1]);
    endfunction

    task automatic read_params(string path);
        int    fd, row, count;
        string line, key;
        string words[$];
        string required[$];

        file_name = path;
        file_line = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pll_analog: cannot open parameter file '%s'", path);
        for (int b = 0; b < BANDS; b++) begin
            freq_length[b] = -1;
            cvar_length[b] = -1;
        end
        for (int c = 0; c < CODES; c++) charge_seen[c] = 1'b0;
        points = 0;

        while ($fgets(line, fd) > 0) begin
            file_line++;
            split(line, words);
            if (words.size() == 0) continue;
            key = words[0];
            if (key != "band" && key != "cvar" && key != "dac_charge") begin
                if (seen.exists(key)) file_error($sformatf("%s given twice", key));
                seen[key] = 1'b1;
            end

            case (key)
                "corner": begin
                    if (words.size() != 2) file_error("corner takes one name");
                    corner = words[1];
                end
                "vdd":        vdd        = scalar(words);
                "vmid":       vmid       = scalar(words);
                "fref":       fref       = scalar(words);
                "icp_up":     icp_up     = scalar(words);
                "icp_dn":     icp_dn     = scalar(words);
                "ioffset":    ioffset    = scalar(words);
                "ileak":      ileak      = scalar(words);
                "pfd_reset":  pfd_reset  = scalar(words);
                "div_delay":  div_delay  = scalar(words);
                "dac_lsb":    dac_lsb    = scalar(words);
                "dac_window": dac_window = scalar(words);
                "dac_period": dac_period = scalar(words);
                "dac_vtable": dac_vtable = scalar(words);
                "dac_slope":  dac_slope  = scalar(words);
                "r1":         r1         = scalar(words);
                "c1":         c1         = scalar(words);
                "c2":         c2         = scalar(words);
                "r3":         r3         = scalar(words);
                "c3":         c3         = scalar(words);
                "rpark":      rpark      = scalar(words);
                "vco_start":  vco_start  = scalar(words);
                "vgrid": begin
                    if (words.size() < 2) file_error("vgrid needs a count");
                    count = to_index(words[1], MAX_POINTS + 1);
                    if (count < 2) file_error("vgrid needs at least two points");
                    if (words.size() != count + 2)
                        file_error($sformatf("vgrid gives %0d points for a count of %0d",
                                             words.size() - 2, count));
                    points = count;
                    for (int i = 0; i < count; i++) vgrid[i] = to_number(words[i + 2]);
                end
                "band", "cvar": begin
                    if (words.size() < 3) file_error($sformatf("%s line too short", key));
                    row = to_index(words[1], BANDS);
                    count = words.size() - 2;
                    if (count > MAX_POINTS) file_error($sformatf("%s line too long", key));
                    if (key == "band") begin
                        if (freq_length[row] >= 0) file_error($sformatf("band %0d given twice", row));
                        freq_length[row] = count;
                        for (int i = 0; i < count; i++)
                            band_freq[row][i] = to_number(words[i + 2]);
                    end else begin
                        if (cvar_length[row] >= 0) file_error($sformatf("cvar %0d given twice", row));
                        cvar_length[row] = count;
                        for (int i = 0; i < count; i++)
                            band_cvar[row][i] = to_number(words[i + 2]);
                    end
                end
                "dac_charge": begin
                    if (words.size() != ROW + 2)
                        file_error($sformatf("dac_charge takes a first code and %0d charges", ROW));
                    row = int'(to_number(words[1])) - CODE_MIN;
                    if (real'(row + CODE_MIN) != to_number(words[1]) || row < 0 || row >= CODES
                        || row % ROW != 0)
                        file_error($sformatf("dac_charge row starts at code %s", words[1]));
                    for (int i = 0; i < ROW; i++) begin
                        if (charge_seen[row + i])
                            file_error($sformatf("code %0d given twice", row + i + CODE_MIN));
                        charge_seen[row + i] = 1'b1;
                        dac_charge[row + i]  = to_number(words[i + 2]);
                    end
                end
                default: file_error($sformatf("unknown key '%s'", key));
            endcase
        end
        $fclose(fd);

        // Completeness
        file_line = 0;
        required = '{"corner", "vdd", "vmid", "fref", "vgrid", "icp_up", "icp_dn", "ioffset",
                     "ileak", "pfd_reset", "div_delay", "dac_lsb", "dac_window", "r1", "c1",
                     "c2", "r3", "c3", "rpark", "vco_start", "dac_period", "dac_vtable",
                     "dac_slope"};
        foreach (required[i])
            if (!seen.exists(required[i])) file_error($sformatf("key %s is missing", required[i]));
        for (int c = 0; c < CODES; c++)
            if (!charge_seen[c]) file_error($sformatf("dac_charge of code %0d is missing", c + CODE_MIN));
        for (int b = 0; b < BANDS; b++) begin
            if (freq_length[b] < 0) file_error($sformatf("band %0d is missing", b));
            if (cvar_length[b] < 0) file_error($sformatf("cvar %0d is missing", b));
            if (freq_length[b] != points)
                file_error($sformatf("band %0d has %0d values for %0d vgrid points",
                                     b, freq_length[b], points));
            if (cvar_length[b] != points)
                file_error($sformatf("cvar %0d has %0d values for %0d vgrid points",
                                     b, cvar_length[b], points));
        end

        // Ranges
        for (int i = 1; i < points; i++)
            if (!(vgrid[i] > vgrid[i - 1])) file_error("vgrid must rise");
        for (int b = 0; b < BANDS; b++)
            for (int i = 0; i < points; i++) begin
                if (!(band_freq[b][i] > 0)) file_error($sformatf("band %0d has a frequency <= 0", b));
                if (band_cvar[b][i] < 0) file_error($sformatf("cvar %0d has a load < 0", b));
            end
        if (!(fref > 0 && vdd > 0 && vmid > 0 && vmid < vdd))
            file_error("fref, vdd and vmid must be positive with vmid below vdd");
        if (!(r1 > 0 && r3 > 0 && rpark > 0 && c1 > 0 && c2 > 0 && c3 >= 0))
            file_error("filter resistors and C1, C2 must be positive, C3 not negative");
        if (icp_up < 0 || icp_dn < 0 || ioffset < 0 || dac_lsb < 0)
            file_error("pump and DAC currents must not be negative");
        if (!(pfd_reset > 0 && div_delay >= 0 && vco_start >= 0))
            file_error("pfd_reset must be positive, div_delay and vco_start not negative");
        for (int c = 0; c < CODES; c++)
            if (dac_charge[c] - dac_charge[c] != 0.0)
                file_error($sformatf("dac_charge of code %0d is not finite", c + CODE_MIN));
        for (int c = 1; c < CODES; c++)
            if (!(dac_charge[c] > dac_charge[c - 1]))
                file_error($sformatf("dac_charge must rise with the code (codes %0d and %0d)",
                                     c - 1 + CODE_MIN, c + CODE_MIN));
        if (!(dac_period > 0 && dac_vtable > 0 && dac_vtable < vdd))
            file_error("dac_period must be positive and dac_vtable inside the rails");
        if (!(dac_slope > -1.0 / vdd && dac_slope < 1.0 / vdd))
            file_error("dac_slope would reverse the DAC's charge inside the rails");
        if (dac_window != 2.0 * $floor(dac_window / 2.0) || dac_window < 2)
            file_error("dac_window must be an even number of VCO periods (divide-by-2 periods)");

        g1    = 1.0 / r1;
        g3    = 1.0 / r3;
        gpark = 1.0 / rpark;
        for (int i = 0; i + 1 < points; i++) inverse_spacing[i] = 1.0 / (vgrid[i + 1] - vgrid[i]);
    endtask

    // =========================================================================
    // Oscillator and varactor
    // =========================================================================
    // Piecewise linear in vctrl, extrapolated from the end segments
    int last_segment = 0;

    function automatic int segment(real volts);
        int j = last_segment;
        if (j > 0 && volts < vgrid[j]) j = 0;
        while (j < points - 2 && volts > vgrid[j + 1]) j++;
        last_segment = j;
        return j;
    endfunction

    function automatic real band_frequency(logic [4:0] b, real volts);
        int j = segment(volts);
        return band_freq[b][j] + (band_freq[b][j + 1] - band_freq[b][j])
             * (volts - vgrid[j]) * inverse_spacing[j];
    endfunction

    function automatic real varactor_load(logic [4:0] b, real volts);
        int  j = segment(volts);
        real load;
        load = band_cvar[b][j] + (band_cvar[b][j + 1] - band_cvar[b][j])
             * (volts - vgrid[j]) * inverse_spacing[j];
        return (load > 0.0) ? load : 0.0;
    endfunction

    // =========================================================================
    // Event times
    // =========================================================================
    localparam longint NEVER = 64'sh7fff_ffff_ffff_ffff;
    localparam real    FS    = 1.0e-15;

    longint now;                 // fs
    longint ref_index;           // half periods of clk_ref given so far
    longint next_ref;
    longint settle_at;
    longint pfd_clear_at;
    longint divout_rise_at;
    longint divout_fall_at;
    longint vco_ready_at;

    function automatic longint to_fs(real seconds);
        return longint'(seconds / FS);
    endfunction

    function automatic longint reference_edge(longint index);
        return longint'(real'(index) * 0.5 / fref / FS);
    endfunction

    // =========================================================================
    // Oscillator, divider and DAC state
    // =========================================================================
    real    vco_cycles;          // VCO phase since time zero
    bit     vco_running;
    bit     counting;            // counter enabled and loaded
    bit     first_load;          // next terminal count loads without raising divout
    real    tc_phase;            // phase of the next terminal count
    bit     window_open;
    real    close_phase;
    bit     crossing_due;
    real    crossing_time;       // exact time of the crossing (fs)
    real    divout_rise_exact;
    bit     win;
    int     dac_code;
    bit     dac_on;
    bit     ideal_on;
    int     ratio;
    int     cycle_ratio;         // ratio of the cycle that ends at the last divout edge
    real    ref_phase;           // VCO cycles at the last rising clk_ref edge

    // PFD
    bit     up, dn;

    // Filter nodes (V)
    real    v_pump, v_c1, v_ctrl;

    // Inputs seen at the last event
    logic [4:0] band_now;
    logic       vco_en_now, div_en_now, cp_en_now, park_now;
    real        current;
    real        last_current;
    bit         last_park;
    logic [4:0] last_band;

    // Integration steps
    longint step_min, step_max, step;

    // Requests from benches, applied at the next event
    // Benches write these by hierarchy from another process, so they are
    // marked public. Verilator 5.032 otherwise made each flag a local of every
    // process that sets it before reading it, and the bench's writes were lost.
    bit  preset_request /* verilator public_flat_rw */;
    real preset_volts   /* verilator public_flat_rw */;
    bit  align_request  /* verilator public_flat_rw */;
    real align_seconds  /* verilator public_flat_rw */;

    // With +restart, the realignment releases a modulator of the model's own
    // from reset, and the counter and the DAC take its ratios and codes from
    // then on, as a loop whose modulator starts with its divider does.
    bit  restart_on;
    bit  restart_pending;
    bit  restarted;
    bit  window_fresh;

    function automatic int ratio_in();
        return restarted ? int'(fresh_ndiv) : int'(ndiv);
    endfunction

    // qerr is taken as code_bits wide, so the model follows pll_ctrl's width
    // of the port. The bits above it are not driven and are dropped.
    function automatic int code_in();
        int shift = 32 - code_bits;
        int word  = restarted ? int'(fresh_qerr) : int'(qerr);
        if (code_bits < 2 || code_bits > 9)
            $fatal(1, "pll_analog: qerr of %0d bits on a port of 9", code_bits);
        return (word << shift) >>> shift;
    endfunction

    function automatic real nominal_ratio();
        return real'(nint) + real'(frac) / 16777216.0;
    endfunction

    // =========================================================================
    // Pump and DAC
    // =========================================================================
    // Outside the pump's compliance (0.4 V from either rail) its currents fall
    // linearly to zero at the rail.
    localparam real COMPLIANCE = 0.4;

    real source, sink, dac_sink;

    // Accumulated error of the modulator in VCO periods, kept by the model in
    // real arithmetic from the ratios loaded and nint + frac. error_next is
    // the error of the next terminal count, error_open that of the edge that
    // opened the last window.
    real    error_next, error_open;
    longint anchors              /* verilator public_flat_rw */;
    real    window_charge;

    // Table charge of one code, or the ideal DAC's straight line through the
    // table's end codes at 64 e in place of the code
    function automatic real code_charge(int code, real error);
        real lsb;
        if (ideal_on) begin
            lsb = (dac_charge[CODES - 1] - dac_charge[0]) / real'(CODES - 1);
            return dac_charge[0] + lsb * (64.0 * error - real'(CODE_MIN));
        end
        return dac_charge[code - CODE_MIN];
    endfunction

    // Currents into and out of the pump node. The DAC only sinks, its table
    // charge spread over the window of dac_window periods of dac_period, so
    // its charge follows the VCO period.
    function automatic void pump_currents();
        source   = 0.0;
        sink     = 0.0;
        dac_sink = 0.0;
        if (!cp_en_now) begin
            source = ileak;
            return;
        end
        sink = ioffset;
        if (up) source += icp_up;
        if (dn) sink   += icp_dn;
        if (win && dac_on) dac_sink = window_charge / (dac_window * dac_period);
    endfunction

    // The DAC's sink moves with the node as the table's code-0 charge does
    // between dac_vlow and dac_vhigh, relative to its value at dac_vtable.
    function automatic real pump_current(real volts);
        real headroom_up, headroom_down, drawn;
        if (!cp_en_now) return source;
        headroom_up   = (vdd - volts) / COMPLIANCE;
        headroom_down = volts / COMPLIANCE;
        headroom_up   = (headroom_up > 1.0) ? 1.0 : (headroom_up < 0.0) ? 0.0 : headroom_up;
        headroom_down = (headroom_down > 1.0) ? 1.0 : (headroom_down < 0.0) ? 0.0 : headroom_down;
        drawn = sink + dac_sink * (ideal_on ? 1.0 : 1.0 + dac_slope * (volts - dac_vtable));
        return source * headroom_up - drawn * headroom_down;
    endfunction

    // =========================================================================
    // Filter
    // =========================================================================
    // C2 dVp/dt = Icp - (Vp - Vc1)/R1 - (Vp - Vctrl)/R3 - park (Vp - vmid)/Rpark
    // C1 dVc1/dt = (Vp - Vc1)/R1 - park (Vc1 - vmid)/Rpark
    // Cv dVctrl/dt = (Vp - Vctrl)/R3 - park (Vctrl - vmid)/Rpark, Cv = C3 + cvar(vctrl)
    // One theta-method step of h seconds: 0.5 is the trapezoidal rule, 1.0
    // backward Euler. The pump's compliance is taken at the start of the step.
    function automatic void filter_step(real h, real theta, real cv);
        real gp;
        real ra, rb, rc;
        real kaa, kbb, kcc;
        real da, db, dc;
        gp = park_now ? gpark : 0.0;

        ra = pump_current(v_pump) - g1 * (v_pump - v_c1) - g3 * (v_pump - v_ctrl) - gp * (v_pump - vmid);
        rb = g1 * (v_pump - v_c1) - gp * (v_c1 - vmid);
        rc = g3 * (v_pump - v_ctrl) - gp * (v_ctrl - vmid);

        kaa = c2 / h + theta * (g1 + g3 + gp);
        kbb = c1 / h + theta * (g1 + gp);
        kcc = cv / h + theta * (g3 + gp);

        da = (ra + theta * g1 * rb / kbb + theta * g3 * rc / kcc)
           / (kaa - theta * theta * (g1 * g1 / kbb + g3 * g3 / kcc));
        db = (rb + theta * g1 * da) / kbb;
        dc = (rc + theta * g3 * da) / kcc;

        v_pump += da;
        v_c1   += db;
        v_ctrl += dc;
    endfunction

    function automatic real frequency_now();
        return vco_running ? band_frequency(band_now, v_ctrl) : 0.0;
    endfunction

    // Advance the loop by h fs, the phase by the trapezoidal rule. Cv is taken
    // at the step's midpoint, extrapolated from the last step's slope. With Cv
    // linear in vctrl this conserves the varactor's charge, which Cv at the
    // start of the step did not, and that error reached the divider's edges.
    real ctrl_slope;

    function automatic void advance_step(longint h_fs, real theta);
        real h, f_start, v_start, v_middle;
        h        = real'(h_fs) * FS;
        f_start  = frequency_now();
        v_start  = v_ctrl;
        v_middle = v_ctrl + 0.5 * ctrl_slope * h;
        filter_step(h, theta, c3 + varactor_load(band_now, v_middle));
        ctrl_slope = (v_ctrl - v_start) / h;
        vco_cycles += 0.5 * h * (f_start + frequency_now());
    endfunction

    // Next phase target of the counter
    function automatic real next_target();
        if (!counting || !vco_running) return -1.0;
        if (window_open && close_phase < tc_phase) return close_phase;
        return tc_phase;
    endfunction

    // Integrate up to stop, or to the first phase crossing before it
    function automatic longint integrate_to(longint stop);
        longint t, h_fs, s_fs;
        real    target, f0, f1, phase0, a, c, s, root;
        real    save_pump, save_c1, save_ctrl, save_cycles, save_slope;

        t = now;
        target = next_target();
        crossing_due = 1'b0;

        if (target >= 0.0 && vco_cycles >= target) begin
            crossing_due  = 1'b1;
            crossing_time = real'(now);
            return now;
        end

        // no oscillator phase to follow: one backward Euler step
        if (!vco_running) begin
            if (stop > now) advance_step(stop - now, 1.0);
            return stop;
        end

        while (t < stop) begin
            h_fs = (step < stop - t) ? step : stop - t;
            save_pump   = v_pump;
            save_c1     = v_c1;
            save_ctrl   = v_ctrl;
            save_cycles = vco_cycles;
            save_slope  = ctrl_slope;
            f0 = frequency_now();
            advance_step(h_fs, 0.5);

            if (target >= 0.0 && vco_cycles >= target) begin
                // phase(s) = phase0 + f0 s + (f1 - f0) s^2 / 2h
                f1 = frequency_now();
                phase0 = save_cycles;
                a = (f1 - f0) / (2.0 * real'(h_fs) * FS);
                c = phase0 - target;
                root = f0 * f0 - 4.0 * a * c;
                s = -2.0 * c / (f0 + $sqrt((root > 0.0) ? root : 0.0));
                crossing_time = real'(t) + s / FS;
                s_fs = longint'(s / FS);
                if (s_fs < 1) s_fs = 1;
                if (s_fs > h_fs) s_fs = h_fs;
                v_pump     = save_pump;
                v_c1       = save_c1;
                v_ctrl     = save_ctrl;
                vco_cycles = save_cycles;
                ctrl_slope = save_slope;
                advance_step(s_fs, 0.5);
                crossing_due = 1'b1;
                return t + s_fs;
            end

            t += h_fs;
            if (step < step_max) begin
                step = step + step / 4;
                if (step > step_max) step = step_max;
            end
        end
        return stop;
    endfunction

    // =========================================================================
    // Inputs from pll_ctrl
    // =========================================================================
    // pll_ctrl's outputs are sampled at every event, so a change made at any
    // other time (an asynchronous reset) reaches the analog blocks at the next
    // event, at most half a reference period later.
    function automatic void sample_inputs();
        if (vco_en && !vco_en_now) vco_ready_at = now + to_fs(vco_start);
        if (!vco_en) begin
            vco_running  = 1'b0;
            vco_ready_at = NEVER;
        end

        if (div_en && !div_en_now) begin
            counting    = 1'b1;
            first_load  = 1'b1;
            tc_phase    = $floor(vco_cycles) + 2.0;
        end
        if (!div_en) begin
            counting       = 1'b0;
            window_open    = 1'b0;
            divout_rise_at = NEVER;
            divout_fall_at = NEVER;
            if (divout) begin
                divout    = 1'b0;
                win       = 1'b0;
                settle_at = now + 1;
            end
        end

        if (!cp_en) begin
            up           = 1'b0;
            dn           = 1'b0;
            pfd_clear_at = NEVER;
        end

        band_now   = band;
        vco_en_now = vco_en;
        div_en_now = div_en;
        cp_en_now  = cp_en;
        park_now   = park;

        // a window open at the restart keeps the code it latched from pll_ctrl
        if (win && window_fresh == restarted && code_in() != dac_code)
            $fatal(1, "pll_analog: qerr changed from %0d to %0d inside the DAC window",
                   dac_code, code_in());
    endfunction

    // =========================================================================
    // Counter
    // =========================================================================
    // N = 2P + S with P = N >> 1 and S = N & 1. The prescaler divides by 3 in
    // the last S of the P periods, after the DAC window of dac_window / 2
    // divide-by-2 periods has closed.
    function automatic real window_length(int n);
        int p      = n >> 1;
        int s      = n & 1;
        int length = 0;
        for (int i = 0; i < int'(dac_window) / 2; i++) length += (i < p - s) ? 2 : 3;
        return real'(length);
    endfunction

    // =========================================================================
    // Events
    // =========================================================================
    function automatic void pfd_edge();
        if (up && dn && pfd_clear_at == NEVER) pfd_clear_at = now + to_fs(pfd_reset);
    endfunction

    function automatic void terminal_count();
        int previous = ratio;
        ratio = ratio_in();
        if (ratio < 21 || ratio > 28)
            $fatal(1, "pll_analog: ratio %0d loaded, outside 21 to 28", ratio);
        if (first_load) begin
            first_load = 1'b0;
        end else begin
            error_open        = error_next;
            cycle_ratio       = previous;
            window_open       = 1'b1;
            close_phase       = tc_phase + window_length(ratio);
            divout_rise_exact = crossing_time + div_delay / FS;
            divout_rise_at    = longint'(divout_rise_exact);
        end
        error_next += real'(ratio) - nominal_ratio();
        tc_phase   += real'(ratio);
    endfunction

    function automatic void window_close();
        window_open    = 1'b0;
        divout_fall_at = longint'(crossing_time + div_delay / FS);
    endfunction

    function automatic void divout_rise();
        real   edge_time, nearest;
        divout         = 1'b1;
        win            = 1'b1;
        dac_code       = code_in();
        window_fresh   = restarted;
        if (dac_code < CODE_MIN || dac_code >= CODE_MIN + CODES)
            $fatal(1, "pll_analog: DAC code %0d outside %0d to %0d", dac_code, CODE_MIN,
                   CODE_MIN + CODES - 1);

        // The code is the error cut to 1/64 period with a shaped residue, so
        // it lies within one LSB of 64 e. Further off, pll_ctrl has restarted
        // its modulator, and the model's error is set from the code, which
        // leaves it within one LSB of the modulator's own.
        if (real'(dac_code) - 64.0 * error_open >= 2.0
            || real'(dac_code) - 64.0 * error_open <= -2.0) begin
            error_next += (real'(dac_code) / 64.0 - error_open);
            error_open  = real'(dac_code) / 64.0;
            anchors++;
        end
        window_charge  = code_charge(dac_code, error_open);
        divout_rise_at = NEVER;
        settle_at      = now + 1;
        if (cp_en_now) begin
            dn = 1'b1;
            pfd_edge();
        end

        // time error against the nearest rising reference edge
        edge_time  = divout_rise_exact * FS;
        nearest    = ($floor(edge_time * fref) + 0.5) / fref;
        time_error = edge_time - nearest;
    endfunction

    function automatic void divout_fall();
        divout         = 1'b0;
        win            = 1'b0;
        divout_fall_at = NEVER;
        settle_at      = now + 1;
    endfunction

    function automatic void reference_edge_event();
        ref_index++;
        clk_ref   = ref_index[0];
        settle_at = now + 1;
        next_ref  = reference_edge(ref_index + 1);
        if (clk_ref) begin
            ref_phase = vco_cycles;
            if (cp_en_now) begin
                up = 1'b1;
                pfd_edge();
            end
        end
    endfunction

    function automatic void apply_requests();
        real f, period, edge_time, next_rise;
        if (preset_request) begin
            preset_request = 1'b0;
            v_pump = preset_volts;
            v_c1   = preset_volts;
            v_ctrl = preset_volts;
        end
        if (align_request && counting && vco_running) begin
            // next divout edge at align_seconds after the next rising reference edge
            align_request = 1'b0;
            f         = frequency_now();
            period    = 1.0 / fref;
            next_rise = ($floor(real'(now) * FS * fref - 0.5) + 1.5) * period;
            edge_time = next_rise + align_seconds - div_delay;
            while (edge_time <= real'(now) * FS) edge_time += period;
            first_load  = 1'b0;
            tc_phase    = vco_cycles + f * (edge_time - real'(now) * FS);

            // a window opened but not yet at divout is dropped with its edge,
            // and the PFD starts afresh
            if (!divout) begin
                window_open    = 1'b0;
                divout_rise_at = NEVER;
            end
            up           = 1'b0;
            dn           = 1'b0;
            pfd_clear_at = NEVER;
            if (restart_on) restart_pending = 1'b1;
        end
    endfunction

    function automatic void publish();
        vctrl = v_ctrl;
        fvco  = frequency_now();
    endfunction

    // =========================================================================
    // Event loop
    // =========================================================================
    longint next_fixed, next_event;
    real    tau_fast, c_min;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pll_analog: no parameter file, give +params=PATH");
        read_params(path);
        dac_on   = !$test$plusargs("nodac");
        ideal_on = $test$plusargs("idealdac");
        if (!dac_on && ideal_on) $fatal(1, "pll_analog: +nodac and +idealdac together");

        restart_on  = $test$plusargs("restart");
        restart_pending = 1'b0;
        restarted       = 1'b0;
        window_fresh    = 1'b0;
        fresh_rst_n  = 1'b0;

        // Step sizes from the fastest time constant, R3 against C2 in series with Cv
        c_min = 1.0;
        for (int b = 0; b < BANDS; b++)
            for (int i = 0; i < points; i++)
                if (c3 + band_cvar[b][i] < c_min) c_min = c3 + band_cvar[b][i];
        tau_fast = r3 * c2 * c_min / (c2 + c_min);
        step_max = to_fs(2.0 * tau_fast);
        if (step_max > 1000000) step_max = 1000000;
        step_min = to_fs(tau_fast / 25.0);
        if (step_min > 20000) step_min = 20000;
        if (step_min < 1) step_min = 1;
        step = step_min;

        now            = 0;
        ref_index      = 0;
        next_ref       = reference_edge(1);
        settle_at      = NEVER;
        pfd_clear_at   = NEVER;
        divout_rise_at = NEVER;
        divout_fall_at = NEVER;
        vco_ready_at   = NEVER;
        clk_ref        = 1'b0;
        divout         = 1'b0;
        win            = 1'b0;
        up             = 1'b0;
        dn             = 1'b0;
        vco_cycles     = 0.0;
        vco_running    = 1'b0;
        counting       = 1'b0;
        window_open    = 1'b0;
        crossing_due   = 1'b0;
        dac_code       = 0;
        error_next     = 0.0;
        error_open     = 0.0;
        anchors        = 0;
        window_charge  = 0.0;
        v_pump         = vmid;
        v_c1           = vmid;
        v_ctrl         = vmid;
        ctrl_slope     = 0.0;
        vco_en_now     = 1'b0;
        div_en_now     = 1'b0;
        cp_en_now      = 1'b0;
        park_now       = 1'b0;
        band_now       = '0;
        last_band      = '0;
        last_park      = 1'b0;
        last_current   = 0.0;
        time_error     = 0.0;
        preset_request = 1'b0;
        align_request  = 1'b0;
        publish();

        forever begin
            // events due now
            sample_inputs();
            apply_requests();

            // The modulator's reset is released with divout low and at no
            // divout edge, as at the divider's release, because an edge in
            // the same time step would clock it once more.
            if (restart_pending && !divout && now != divout_rise_at
                && now != divout_fall_at) begin
                restart_pending = 1'b0;
                restarted       = 1'b1;
                fresh_rst_n     = 1'b1;
            end
            if (now == settle_at) settle_at = NEVER;
            if (now >= vco_ready_at) begin
                vco_running  = 1'b1;
                vco_ready_at = NEVER;
            end
            if (crossing_due) begin
                crossing_due = 1'b0;
                if (window_open && close_phase <= tc_phase) window_close();
                else terminal_count();
            end
            if (now == pfd_clear_at) begin
                up           = 1'b0;
                dn           = 1'b0;
                pfd_clear_at = NEVER;
            end
            if (now == divout_fall_at) divout_fall();
            if (now == divout_rise_at) divout_rise();
            if (now == next_ref) reference_edge_event();

            if (v_ctrl < 0.0 || v_ctrl > vdd)
                $fatal(1, "pll_analog: vctrl %f V outside the rails 0 to %f V", v_ctrl, vdd);

            // analog inputs until the next event
            pump_currents();
            current = source - sink - dac_sink;
            if (current != last_current || park_now != last_park || band_now != last_band)
                step = step_min;
            last_current = current;
            last_park    = park_now;
            last_band    = band_now;
            publish();

            next_fixed = next_ref;
            if (settle_at      < next_fixed) next_fixed = settle_at;
            if (pfd_clear_at   < next_fixed) next_fixed = pfd_clear_at;
            if (divout_rise_at < next_fixed) next_fixed = divout_rise_at;
            if (divout_fall_at < next_fixed) next_fixed = divout_fall_at;
            if (vco_ready_at   < next_fixed) next_fixed = vco_ready_at;

            next_event = integrate_to(next_fixed);
            if (next_event == now) next_event = now + 1;
            /* verilator lint_off ZERODLY */
            #(real'(next_event - now) * 1.0e-6);
            /* verilator lint_on ZERODLY */
            now = next_event;
        end
    end

endmodule
