// ---------------------------------------------------------------------------
// tiq_adc_model.sv  Real-number model of the converter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tiq_adc_model (
    input  real        vin,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] d,
    output logic [5:0] trim,
    output logic       cal,
    output logic       cal_done,
    output logic       cal_err
);

    localparam int  UNITS        = 31;
    localparam int  CODES        = 64;
    localparam int  LOADS        = 3;
    localparam int  GRID         = 301;
    localparam int  OVERDRIVES   = 5;
    localparam real REFERENCE    = 0.55;
    localparam real STEP         = 0.1;
    localparam real INPUT_LOW    = 0.39;
    localparam real INPUT_HIGH   = 0.71;
    localparam int  STRING_UNITS = 957;
    localparam int  TAP_ZERO     = 327;

    // -----------------------------------------------------------------------
    // Parameters from the block runs
    // -----------------------------------------------------------------------
    real threshold  [1:UNITS];              // T_k at rail_reference
    real slope      [1:UNITS];              // S_k = dT_k / dvrail
    real rail_reference;

    real tau_low, tau_high;                 // track time constant at 0.39 and 0.71 V, ns
    real pedestal_low, pedestal_high;       // held minus input at 0.39 and 0.71 V

    real overdrive  [OVERDRIVES];           // V, rising order
    real delay_rise [OVERDRIVES];           // ns, output rising
    real delay_fall [OVERDRIVES];

    real load       [LOADS];                // A, rising order
    real rail_error [CODES][LOADS];         // vrail - 0.55 V / fraction
    real rail_tau;                          // ns, response to a load step

    real grid_start, grid_step;             // vh grid of the array current
    real rail_low, rail_high;               // rails of the two current tables
    real current_low  [GRID];
    real current_high [GRID];

    real noise_common;                      // V rms, sampling switch, estimate from .noise
    real noise_unit;                        // V rms, each comparator, estimate from .noise

    // Test controls
    bit  noise_on = 1'b1;
    int  seed     = 7;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    // One value a line: "name value", "name index value" or "name row column value".
    int loaded = 0;

    task automatic load_parameters(input logic [8*256-1:0] path);
        int               file, row, column, status;
        real              value;
        logic [8*24-1:0]  name;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%s", name);
            if (status != 1) break;
            case (name)
                "threshold", "slope", "overdrive", "delay_rise", "delay_fall", "load", "current_low",
                "current_high": begin
                    status = $fscanf(file, "%d %f", row, value);
                    if (status != 2) $fatal(1, "model: %s has a line that does not parse", path);
                    case (name)
                        "threshold":    threshold[row]    = value;
                        "slope":        slope[row]        = value;
                        "overdrive":    overdrive[row]    = value;
                        "delay_rise":   delay_rise[row]   = value;
                        "delay_fall":   delay_fall[row]   = value;
                        "load":         load[row]         = value;
                        "current_low":  current_low[row]  = value;
                        "current_high": current_high[row] = value;
                    endcase
                end
                "rail_error": begin
                    status = $fscanf(file, "%d %d %f", row, column, value);
                    if (status != 3) $fatal(1, "model: %s has a line that does not parse", path);
                    rail_error[row][column] = value;
                end
                default: begin
                    status = $fscanf(file, "%f", value);
                    if (status != 1) $fatal(1, "model: %s has a line that does not parse", path);
                    case (name)
                        "rail_reference": rail_reference = value;
                        "tau_low":        tau_low        = value;
                        "tau_high":       tau_high       = value;
                        "pedestal_low":   pedestal_low   = value;
                        "pedestal_high":  pedestal_high  = value;
                        "rail_tau":       rail_tau       = value;
                        "grid_start":     grid_start     = value;
                        "grid_step":      grid_step      = value;
                        "rail_low":       rail_low       = value;
                        "rail_high":      rail_high      = value;
                        "noise_common":   noise_common   = value;
                        "noise_unit":     noise_unit     = value;
                        default:          $fatal(1, "model: unknown parameter %s", name);
                    endcase
                end
            endcase
            loaded++;
        end
        $fclose(file);
    endtask

    initial begin
        logic [8*256-1:0] path;
        if ($value$plusargs("params=%s", path)) load_parameters(path);
    end

    // -----------------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------------
    function automatic real between(real x, real x0, real x1, real y0, real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // Tap 63 - code of the 957-unit string
    function automatic real fraction(int code);
        return real'(TAP_ZERO + CODES - 1 - code) / STRING_UNITS;
    endfunction

    function automatic real unit_threshold(int k, real rail);
        return threshold[k] + slope[k] * (rail - rail_reference);
    endfunction

    function automatic real track_tau(real level);
        return between(level, INPUT_LOW, INPUT_HIGH, tau_low, tau_high);
    endfunction

    function automatic real pedestal(real level);
        return between(level, INPUT_LOW, INPUT_HIGH, pedestal_low, pedestal_high);
    endfunction

    // Array current, linear in vh along the grid and in the rail between tables
    function automatic real array_current(real level, real rail);
        int  index;
        real position, low, high;
        position = (level - grid_start) / grid_step;
        index    = $floor(position);
        if (index < 0) index = 0;
        if (index > GRID - 2) index = GRID - 2;
        low  = between(position, index, index + 1, current_low[index], current_low[index + 1]);
        high = between(position, index, index + 1, current_high[index], current_high[index + 1]);
        return between(rail, rail_low, rail_high, low, high);
    endfunction

    // Static rail: 0.55 V / fraction plus the measured error at this load
    function automatic real static_rail(int code, real current);
        int segment;
        segment = (current > load[1]) ? 1 : 0;
        return REFERENCE / fraction(code)
               + between(current, load[segment], load[segment + 1],
                         rail_error[code][segment], rail_error[code][segment + 1]);
    endfunction

    function automatic real settled_rail(int code, real level);
        real rail;
        rail = REFERENCE / fraction(code);
        repeat (6) rail = static_rail(code, array_current(level, rail));
        return rail;
    endfunction

    // Decision time against overdrive, log-log between the measured points
    function automatic real decision_delay(real drive, bit rising);
        real delays [OVERDRIVES];
        int  i;
        for (i = 0; i < OVERDRIVES; i++) delays[i] = rising ? delay_rise[i] : delay_fall[i];
        if (drive <= 0.0) return 1.0e9;
        if (drive >= overdrive[OVERDRIVES - 1]) return delays[OVERDRIVES - 1];
        i = 0;
        if (drive > overdrive[0])
            while (drive > overdrive[i + 1]) i++;
        return $exp(between($ln(drive), $ln(overdrive[i]), $ln(overdrive[i + 1]),
                            $ln(delays[i]), $ln(delays[i + 1])));
    endfunction

    function automatic real gaussian(real sigma);
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // -----------------------------------------------------------------------
    // Track-and-hold
    // -----------------------------------------------------------------------
    // The step is integrated exactly for an input held over STEP, so only the
    // input's own motion within 100 ps is approximated. The steps fall halfway
    // between clock edges, so a step never races the edge that ends the hold.
    real vh    = 0.0;
    real held  = 0.0;
    real vrail = 0.0;
    real source;

    initial begin
        #(STEP / 2);
        forever begin
            if (clk && loaded > 0) begin
                source = cal ? vref : vin;
                vh     = vh + (source - vh) * (1.0 - $exp(-STEP / track_tau(source)));
                note_crossings();
            end
            #(STEP);
        end
    end

    // -----------------------------------------------------------------------
    // Rail
    // -----------------------------------------------------------------------
    // The rail follows the array current of each held sample with the
    // regulator's load-step time constant. It starts settled.
    real boundary [1:UNITS];
    real last_hold = 0.0;

    always @(negedge clk) if (loaded > 0) begin
        held = vh + pedestal(vh) + (noise_on ? gaussian(noise_common) : 0.0);
        vh   = held;
        if (last_hold == 0.0) vrail = settled_rail(trim, held);
        else vrail = vrail + (settled_rail(trim, held) - vrail) * (1.0 - $exp(-($realtime - last_hold) / rail_tau));
        last_hold = $realtime;
        for (int k = 1; k <= UNITS; k++) boundary[k] = unit_threshold(k, vrail);
        note_crossings();
    end

    // -----------------------------------------------------------------------
    // Array
    // -----------------------------------------------------------------------
    // A unit flips at the edge that ends the hold once the time since vh last
    // crossed its transition exceeds the decision time at the held overdrive.
    // Otherwise it keeps its old output, and its time keeps running.
    logic [UNITS:1] decision = '0;
    bit             side     [1:UNITS];
    real            crossed  [1:UNITS];

    initial for (int k = 1; k <= UNITS; k++) begin
        side[k]     = 1'b0;
        crossed[k]  = 0.0;
        boundary[k] = 1.0e9;
    end

    task automatic note_crossings();
        for (int k = 1; k <= UNITS; k++)
            if ((vh > boundary[k]) != side[k]) begin
                side[k]    = ~side[k];
                crossed[k] = $realtime;
            end
    endtask


    always @(posedge clk) if (loaded > 0)
        for (int k = 1; k <= UNITS; k++) begin
            real drive;
            bit  wanted;
            drive  = held + (noise_on ? gaussian(noise_unit) : 0.0) - boundary[k];
            wanted = drive > 0.0;
            if (wanted != decision[k] && $realtime - crossed[k] >= decision_delay(wanted ? drive : -drive, wanted))
                decision[k] = wanted;
        end

    // -----------------------------------------------------------------------
    // Thermometer register, bubble filter, encoder and output register
    // -----------------------------------------------------------------------
    logic [UNITS:1]   thermometer = '0;
    logic [UNITS+1:0] padded;
    logic [UNITS:1]   majority, hot;
    logic [4:0]       encoded;

    always @(posedge clk) thermometer <= decision;

    always_comb begin
        padded = {1'b0, thermometer, 1'b1};
        for (int k = 1; k <= UNITS; k++)
            majority[k] = (padded[k - 1] & padded[k]) | (padded[k] & padded[k + 1]) | (padded[k - 1] & padded[k + 1]);
        for (int k = 1; k < UNITS; k++) hot[k] = majority[k] ^ majority[k + 1];
        hot[UNITS] = majority[UNITS];
        encoded = '0;
        for (int k = 1; k <= UNITS; k++) if (hot[k]) encoded = encoded | 5'(k);
    end

    always @(posedge clk) d <= encoded;

    // -----------------------------------------------------------------------
    // Trim search, the RTL itself
    // -----------------------------------------------------------------------
    tiq_cal search (
        .clk      (clk),
        .rst_n    (rst_n),
        .mid      (thermometer[16]),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done),
        .cal_err  (cal_err)
    );

endmodule
