`timescale 1ns / 1fs

// Real-number event model of lo_pll for Icarus. The pump, the loop filter and
// the VCO follow their equations exactly between events, and the divider is
// the real logic of rtl/lo_divider.sv behind a behavioural 2/3 prescaler.
// The corner's figures come from a parameter file that the testbench hands
// to start(). Times and figures are in seconds, volts, amps and hertz.
module lo_pll_model #(
    parameter real mismatch_pct    = 0.0,
    parameter real divider_delay_s = 0.0
) (
    input  logic       ref_in,
    input  logic       rst_n,
    input  logic [4:0] p,
    output logic       i_p,
    output logic       i_n,
    output logic       q_p,
    output logic       q_n,
    output real        vctrl
);

    localparam int TABLE_ROWS = 128;

    typedef enum int {IUP, IDN, FREQ} column_t;

    // corner figures
    real   vdd = 0.0;
    real   fref = 0.0;
    real   r1 = 0.0;
    real   c1 = 0.0;
    real   c2 = 0.0;
    real   reset_s = 0.0;
    real   mismatch_sigma_pct = 0.0;
    // One seeded draw of the pump's up/down mismatch from the file's sigma,
    // beside the module parameter for studies
    real   mismatch_draw_pct = 0.0;
    real   mismatch_total_pct = 0.0;
    // The file's divider_delay_s is the circuit's own delay, and the module
    // parameter of the same name adds to it for studies.
    real   divider_delay_file = 0.0;
    real   divider_delay = 0.0;
    string corner = "";

    // Tables, one column of TABLE_ROWS entries after another. Flat arrays,
    // because Icarus indexes two-dimensional ones several times slower.
    real table_x [3 * TABLE_ROWS];
    real table_y [3 * TABLE_ROWS];
    int  table_rows [3] = '{0, 0, 0};
    int  table_segment [3] = '{0, 0, 0};

    bit running = 1'b0;

    // parameter file

    string params_path;
    int    params_line;

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // Strict decimal number: sign, digits, point, exponent and nothing else
    function automatic bit is_number(input string text);
        int index = 0;
        int digits = 0;
        int length = text.len();
        if (index < length && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < length && is_digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < length && text[index] == ".") begin
            index++;
            while (index < length && is_digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (index < length && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < length && (text[index] == "+" || text[index] == "-"))
                index++;
            digits = 0;
            while (index < length && is_digit(text[index])) begin
                index++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return index == length;
    endfunction

    function automatic real number(input string text);
        if (!is_number(text))
            $fatal(1, "lo_pll_model: %s line %0d: '%s' is not a number",
                   params_path, params_line, text);
        return text.atoreal();
    endfunction

    function automatic bit is_space(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == 8'd13;
    endfunction

    // Blank or comment line
    function automatic bit is_empty(input string line);
        for (int index = 0; index < line.len(); index++)
            if (!is_space(line[index]))
                return line[index] == "#";
        return 1'b1;
    endfunction

    // Fields of one line, split on blanks. Icarus compares and prints
    // strings reliably only in plain string variables, so the first five
    // fields are copied out of the queue.
    string fields [$];
    int    field_count;
    string record;
    string arg1;
    string arg2;
    string arg3;
    string arg4;

    task automatic split(input string line);
        int index = 0;
        int first;
        fields.delete();
        while (index < line.len()) begin
            while (index < line.len() && is_space(line[index]))
                index++;
            if (index >= line.len())
                break;
            first = index;
            while (index < line.len() && !is_space(line[index]))
                index++;
            fields.push_back(line.substr(first, index - 1));
        end
        field_count = fields.size();
        while (fields.size() < 5)
            fields.push_back("");
        record = fields[0];
        arg1 = fields[1];
        arg2 = fields[2];
        arg3 = fields[3];
        arg4 = fields[4];
    endtask

    task automatic expect_fields(input int count);
        if (field_count != count)
            $fatal(1, "lo_pll_model: %s line %0d: '%s' takes %0d fields, not %0d",
                   params_path, params_line, record, count - 1, field_count - 1);
    endtask

    task automatic add_row(input column_t column, input real x, input real y);
        int row = table_rows[column];
        int base = column * TABLE_ROWS;
        if (row == TABLE_ROWS)
            $fatal(1, "lo_pll_model: %s line %0d: more than %0d rows in one table",
                   params_path, params_line, TABLE_ROWS);
        if (row > 0 && x <= table_x[base + row - 1])
            $fatal(1, "lo_pll_model: %s line %0d: %g V does not follow %g V",
                   params_path, params_line, x, table_x[base + row - 1]);
        table_x[base + row] = x;
        table_y[base + row] = y;
        table_rows[column] = row + 1;
    endtask

    task automatic load(input string path, input int seed);
        int    channel;
        string line;
        real   value;
        int    state;
        bit    seen_vdd = 1'b0;
        bit    seen_r1 = 1'b0;
        bit    seen_c1 = 1'b0;
        bit    seen_c2 = 1'b0;
        bit    seen_reset = 1'b0;

        params_path = path;
        params_line = 0;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "lo_pll_model: cannot open parameter file '%s'", path);

        while ($fgets(line, channel) > 0) begin
            params_line++;
            if (is_empty(line))
                continue;
            split(line);

            // Icarus mismatches string case items, so records are told
            // apart with if and else.
            if (record == "corner") begin
                expect_fields(5);
                corner = arg1;
                void'(number(arg3));
                void'(number(arg4));
                $display("lo_pll_model: corner %s, %s, %s V, %s C", arg1, arg2, arg3, arg4);
            end else if (record == "source") begin
                expect_fields(4);
                if (arg2 != "schematic" && arg2 != "extracted")
                    $fatal(1, "lo_pll_model: %s line %0d: source kind '%s' is neither schematic nor extracted",
                           params_path, params_line, arg2);
                $display("lo_pll_model: source %s (%s) %s", arg1, arg2, arg3);
            end else if (record == "param") begin
                // name, value, unit and the bench that made it
                expect_fields(5);
                value = number(arg2);
                if (arg1 == "vdd_v") begin
                    vdd = value;
                    seen_vdd = 1'b1;
                end else if (arg1 == "fref_hz") begin
                    fref = value;
                end else if (arg1 == "r1_ohm") begin
                    r1 = value;
                    seen_r1 = 1'b1;
                end else if (arg1 == "c1_f") begin
                    c1 = value;
                    seen_c1 = 1'b1;
                end else if (arg1 == "c2_f") begin
                    c2 = value;
                    seen_c2 = 1'b1;
                end else if (arg1 == "reset_s") begin
                    reset_s = value;
                    seen_reset = 1'b1;
                end else if (arg1 == "mismatch_sigma_pct") begin
                    mismatch_sigma_pct = value;
                end else if (arg1 == "divider_delay_s") begin
                    divider_delay_file = value;
                end else begin
                    $fatal(1, "lo_pll_model: %s line %0d: unknown parameter '%s'",
                           params_path, params_line, arg1);
                end
            end else if (record == "table") begin
                if (field_count < 4)
                    $fatal(1, "lo_pll_model: %s line %0d: a table record names its table, units and bench",
                           params_path, params_line);
                $display("lo_pll_model: table %s from %s", arg1, fields[field_count - 1]);
            end else if (record == "pump") begin
                expect_fields(4);
                if (number(arg2) < 0.0 || number(arg3) < 0.0)
                    $fatal(1, "lo_pll_model: %s line %0d: pump currents are magnitudes, not signed",
                           params_path, params_line);
                add_row(IUP, number(arg1), number(arg2));
                add_row(IDN, number(arg1), number(arg3));
            end else if (record == "vco") begin
                expect_fields(3);
                if (number(arg2) <= 0.0)
                    $fatal(1, "lo_pll_model: %s line %0d: VCO frequency must be positive",
                           params_path, params_line);
                add_row(FREQ, number(arg1), number(arg2));
            end else begin
                $fatal(1, "lo_pll_model: %s line %0d: unknown record '%s'",
                       params_path, params_line, record);
            end
        end
        $fclose(channel);

        if (!seen_vdd)   $fatal(1, "lo_pll_model: %s gives no vdd_v", path);
        if (!seen_r1)    $fatal(1, "lo_pll_model: %s gives no r1_ohm", path);
        if (!seen_c1)    $fatal(1, "lo_pll_model: %s gives no c1_f", path);
        if (!seen_c2)    $fatal(1, "lo_pll_model: %s gives no c2_f", path);
        if (!seen_reset) $fatal(1, "lo_pll_model: %s gives no reset_s", path);
        if (table_rows[IUP] < 2)
            $fatal(1, "lo_pll_model: %s has %0d pump rows, at least 2 are needed", path, table_rows[IUP]);
        if (table_rows[FREQ] < 2)
            $fatal(1, "lo_pll_model: %s has %0d vco rows, at least 2 are needed", path, table_rows[FREQ]);
        divider_delay = divider_delay_file + divider_delay_s;
        state = seed;
        mismatch_draw_pct = mismatch_sigma_pct * $dist_normal(state, 0, 1000000) / 1.0e6;
        mismatch_total_pct = mismatch_pct + mismatch_draw_pct;
        if (vdd <= 0.0 || r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || reset_s <= 0.0 || divider_delay < 0.0)
            $fatal(1, "lo_pll_model: %s: vdd_v, r1_ohm, c1_f, c2_f and reset_s must be positive, divider_delay_s not negative",
                   path);

        $display("lo_pll_model: vdd %g V, fref %g Hz, R1 %g Ohm, C1 %g F, C2 %g F, reset %g s",
                 vdd, fref, r1, c1, c2, reset_s);
        $display("lo_pll_model: %0d pump rows, %0d vco rows, divider delay %g s (file %g s)",
                 table_rows[IUP], table_rows[FREQ], divider_delay, divider_delay_file);
        $display("lo_pll_model: mismatch draw %.4f %% (sigma %g %%, seed %0d), %.4f %% with the study's %g %%",
                 mismatch_draw_pct, mismatch_sigma_pct, seed, mismatch_total_pct, mismatch_pct);
    endtask

    // Linear interpolation in one table column, clamped at both ends. The
    // search starts from the segment of the last call, which is nearly always
    // the right one. The functions called per event are static, because
    // automatic ones cost Icarus several times more per call.
    function real lookup(input column_t column, input real x);
        int first;
        int last;
        int k;
        first = column * TABLE_ROWS;
        last = first + table_rows[column] - 1;
        k = first + table_segment[column];
        if (x <= table_x[first])
            return table_y[first];
        if (x >= table_x[last])
            return table_y[last];
        while (x < table_x[k])
            k--;
        while (x >= table_x[k + 1])
            k++;
        table_segment[column] = k - first;
        return table_y[k] + (table_y[k + 1] - table_y[k]) * (x - table_x[k]) / (table_x[k + 1] - table_x[k]);
    endfunction

    function real now_s();
        return $realtime * 1e-9;
    endfunction

    // loop filter, R1 and C1 in series beside C2

    // State at t_filter and the pump current held from then on. With a
    // constant current I, the charge-weighted mean of the two capacitor
    // voltages ramps and the drop across R1 settles exponentially:
    //   mean(t)   = (C1 v1 + C2 v) / (C1 + C2) + I t / (C1 + C2)
    //   spread(t) = v - v1 = S + (spread(0) - S) exp(-t / tau)
    //   S = I R1 C1 / (C1 + C2),  tau = R1 C1 C2 / (C1 + C2)
    //   v = mean + C1 / (C1 + C2) spread,  v1 = mean - C2 / (C1 + C2) spread
    real t_filter = 0.0;
    real v_top = 0.0;
    real v_c1 = 0.0;
    real i_pump = 0.0;
    int  filter_updates = 0;

    real mean0 = 0.0;
    real slope = 0.0;
    real spread0 = 0.0;
    real settled = 0.0;
    real tau = 1.0;

    task filter_hold(input real t, input real v, input real v1, input real current);
        t_filter = t;
        v_top = v;
        v_c1 = v1;
        i_pump = current;
        tau = r1 * c1 * c2 / (c1 + c2);
        mean0 = (c1 * v1 + c2 * v) / (c1 + c2);
        slope = current / (c1 + c2);
        spread0 = v - v1;
        settled = current * r1 * c1 / (c1 + c2);
    endtask

    function real spread_at(input real t);
        return settled + (spread0 - settled) * $exp(-(t - t_filter) / tau);
    endfunction

    function real vctrl_at(input real t);
        return mean0 + slope * (t - t_filter) + c1 / (c1 + c2) * spread_at(t);
    endfunction

    function real c1_at(input real t);
        return mean0 + slope * (t - t_filter) - c2 / (c1 + c2) * spread_at(t);
    endfunction

    // VCO phase in cycles

    real    t_phase = 0.0;
    real    phase = 0.0;
    real    phase_next = 0.25;
    int     quarter = 0;

    function real freq_at(input real t);
        return lookup(FREQ, vctrl_at(t));
    endfunction

    // Midpoint rule on the exact vctrl(t) of the present pump interval. A
    // quarter period is short against the filter's time constants, so its
    // error is far below a femtosecond.
    function real mean_freq(input real from, input real to);
        return freq_at(0.5 * (from + to));
    endfunction

    task phase_move(input real t);
        if (t > t_phase)
            phase += (t - t_phase) * mean_freq(t_phase, t);
        t_phase = t;
    endtask

    // Time from t_phase until the phase has grown by cycles
    function real time_for(input real cycles);
        real step;
        step = cycles / freq_at(t_phase);
        return cycles / mean_freq(t_phase, t_phase + step);
    endfunction

    // quarter-period edges: Q rises, I falls, Q falls, I rises
    task quarter_edge;
        quarter = (quarter + 1) % 4;
        case (quarter)
            1: q_p = 1'b1;
            2: i_p = 1'b0;
            3: q_p = 1'b0;
            0: i_p = 1'b1;
        endcase
        i_n = ~i_p;
        q_n = ~q_p;
    endtask

    // A pump event changes the trajectory of vctrl, so the pending edge is
    // dropped and the rest of the quarter period is timed again. The vctrl
    // port follows at every event, while vctrl_at() gives the exact value.
    initial begin : oscillator
        bit  timed;
        int  seen;
        real wait_s;
        wait (running);
        forever begin
            seen = filter_updates;
            wait_s = phase_next > phase ? time_for(phase_next - phase) : 0.0;
            timed = 1'b0;
            fork
                begin
                    #(wait_s * 1e9);
                    timed = 1'b1;
                end
                wait (filter_updates != seen);
            join_any
            disable fork;
            phase_move(now_s());
            if (timed) begin
                quarter_edge();
                phase_next += 0.25;
            end
            vctrl = vctrl_at(now_s());
        end
    end

    // PFD

    logic up = 1'b0;
    logic dn = 1'b0;
    logic fb = 1'b0;
    bit   clearing = 1'b0;

    // The clear NOR holds both flops at 0 while rst_n is low, and an edge that
    // arrives during the reset pulse is lost, as in lo_pfd.
    always @(posedge ref_in)
        if (running && rst_n === 1'b1 && !clearing)
            up = 1'b1;

    always @(posedge fb)
        if (running && rst_n === 1'b1 && !clearing)
            dn = 1'b1;

    always @(rst_n)
        if (rst_n !== 1'b1) begin
            up = 1'b0;
            dn = 1'b0;
        end

    always @(up, dn)
        if (up && dn && !clearing) begin
            clearing = 1'b1;
            #(reset_s * 1e9);
            up = 1'b0;
            dn = 1'b0;
            clearing = 1'b0;
        end

    // charge pump

    function real pump_current(input logic source, input logic sink, input real v);
        real current;
        current = 0.0;
        if (source)
            current += lookup(IUP, v);
        if (sink)
            current -= lookup(IDN, v) * (1.0 - mismatch_total_pct / 100.0);
        return current;
    endfunction

    // The current is taken at the vctrl of the event and held until the next.
    task pump_event;
        real t;
        real v;
        t = now_s();
        v = vctrl_at(t);
        phase_move(t);
        filter_hold(t, v, c1_at(t), pump_current(up, dn, v));
        vctrl = v;
        filter_updates++;
    endtask

    always @(up, dn)
        if (running)
            pump_event();

    // Modulus chain. The prescaler is clocked by i_p, which stands for
    // clk_div (a fixed fraction of a period away in lo_lobuf).

    logic fo = 1'b0;
    logic mod1;
    logic p0q;
    logic div_out;
    int   fo_left = 0;

    // fo rises on the clk_div edge that samples mod1 and p0q, as in lo_presc
    always @(posedge i_p)
        if (running) begin
            if (fo_left <= 1) begin
                fo_left = (mod1 === 1'b1 && p0q === 1'b1) ? 3 : 2;
                fo = 1'b1;
            end else begin
                fo_left--;
                if (fo_left == 1)
                    fo = 1'b0;
            end
        end

    lo_divider divider (
        .clk     (fo),
        .rst_n   (rst_n),
        .p       (p),
        .mod1    (mod1),
        .p0q     (p0q),
        .div_out (div_out)
    );

    always @(div_out)
        fb <= #(divider_delay * 1e9) div_out;

    // start, with I just risen

    task automatic start(input string path, input real level, input int seed);
        load(path, seed);
        filter_hold(now_s(), level, level, 0.0);
        t_phase = now_s();
        phase = 0.0;
        phase_next = 0.25;
        quarter = 0;
        i_p = 1'b1;
        i_n = 1'b0;
        q_p = 1'b0;
        q_n = 1'b1;
        vctrl = level;
        running = 1'b1;
    endtask

endmodule
