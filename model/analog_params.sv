// Fitted block parameters of the real-number model, read from a `name value` file.

package analog_params;

    localparam int BANDS = 16;
    localparam int CODES = 8;
    localparam int SCALARS = 24;
    localparam int NAMES = SCALARS + 2 * BANDS + CODES;

    real vdd, f_ref;
    real f_lo [BANDS];
    real f_hi [BANDS];
    real vlo, vhi, vmid;
    real vctrl_min, vctrl_max;
    real icp [CODES];
    real icp_mismatch;
    real r1, c1, c2, cs;
    real tau_share, reg_pole;
    real pfd_reset, refd_delay, phis_close, div_latency;
    real window_offset, pwdet_tau_int, pwdet_tau_frac;
    real preset_tau, droop_rate, cs_offset;

    int seen [NAMES];

    function automatic string scalar_name(input int index);
        case (index)
            0:  return "vdd";
            1:  return "f_ref";
            2:  return "vlo";
            3:  return "vhi";
            4:  return "vmid";
            5:  return "vctrl_min";
            6:  return "vctrl_max";
            7:  return "icp_mismatch";
            8:  return "r1";
            9:  return "c1";
            10: return "c2";
            11: return "cs";
            12: return "tau_share";
            13: return "reg_pole";
            14: return "pfd_reset";
            15: return "refd_delay";
            16: return "phis_close";
            17: return "div_latency";
            18: return "window_offset";
            19: return "pwdet_tau_int";
            20: return "pwdet_tau_frac";
            21: return "preset_tau";
            22: return "droop_rate";
            23: return "cs_offset";
            default: return "";
        endcase
    endfunction

    function automatic string name_of(input int index);
        if (index < SCALARS)
            return scalar_name(index);
        if (index < SCALARS + BANDS)
            return $sformatf("f_lo_%0d", index - SCALARS);
        if (index < SCALARS + 2 * BANDS)
            return $sformatf("f_hi_%0d", index - SCALARS - BANDS);
        return $sformatf("icp_%0d", index - SCALARS - 2 * BANDS);
    endfunction

    // Index of a name, or -1
    function automatic int find(input string name);
        for (int index = 0; index < NAMES; index++)
            if (name_of(index) == name)
                return index;
        return -1;
    endfunction

    function automatic void assign_value(input int index, input real value);
        case (index)
            0:  vdd = value;
            1:  f_ref = value;
            2:  vlo = value;
            3:  vhi = value;
            4:  vmid = value;
            5:  vctrl_min = value;
            6:  vctrl_max = value;
            7:  icp_mismatch = value;
            8:  r1 = value;
            9:  c1 = value;
            10: c2 = value;
            11: cs = value;
            12: tau_share = value;
            13: reg_pole = value;
            14: pfd_reset = value;
            15: refd_delay = value;
            16: phis_close = value;
            17: div_latency = value;
            18: window_offset = value;
            19: pwdet_tau_int = value;
            20: pwdet_tau_frac = value;
            21: preset_tau = value;
            22: droop_rate = value;
            23: cs_offset = value;
            default:
                if (index < SCALARS + BANDS)
                    f_lo[index - SCALARS] = value;
                else if (index < SCALARS + 2 * BANDS)
                    f_hi[index - SCALARS - BANDS] = value;
                else
                    icp[index - SCALARS - 2 * BANDS] = value;
        endcase
    endfunction

    // Reads the file and returns the number of problems, each printed
    function automatic int load(input string path);
        int    file, fields, problems, line_number, hash, index;
        string line, name, extra;
        real   value;

        for (index = 0; index < NAMES; index++)
            seen[index] = 0;
        problems = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("params: cannot open %s", path);
            return 1;
        end

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;

            // strip the comment
            hash = -1;
            for (int position = 0; position < line.len(); position++)
                if (hash < 0 && line[position] == "#")
                    hash = position;
            if (hash == 0)
                continue;
            if (hash > 0)
                line = line.substr(0, hash - 1);

            name = "";
            extra = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name == "")
                continue;
            index = find(name);
            if (fields != 2) begin
                $display("params: %s:%0d: expected `name value`", path, line_number);
                problems++;
            end else if (index < 0) begin
                $display("params: %s:%0d: unknown name %s", path, line_number, name);
                problems++;
            end else begin
                assign_value(index, value);
                seen[index]++;
            end
        end
        $fclose(file);

        for (index = 0; index < NAMES; index++)
            if (seen[index] != 1) begin
                $display("params: %s: %s given %0d times", path, name_of(index), seen[index]);
                problems++;
            end
        if (problems == 0 && (vhi <= vlo || c1 <= 0 || c2 <= 0 || cs <= 0 || r1 <= 0 || f_ref <= 0
                              || tau_share <= 0 || reg_pole <= 0 || preset_tau <= 0 || vdd <= 0)) begin
            $display("params: %s: a value is out of its range", path);
            problems++;
        end
        return problems;
    endfunction

    // Ring frequency of a band, linear in vctrl through the two fitted points
    function automatic real ring_frequency(input int band, input real vctrl);
        return f_lo[band] + (f_hi[band] - f_lo[band]) * (vctrl - vlo) / (vhi - vlo);
    endfunction

endpackage
