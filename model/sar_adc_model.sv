// Real-number model of the badger-trim analog part, driven by the sequencer's own outputs.
// Each side is a capacitor network whose floating nodes (top plate, comparator input, LSB node
// and the five cal plates) keep their charge while no switch holds them, and every control change
// solves Q = C V for those nodes, so bridge error, parasitics, floated cal capacitors and mismatch
// enter as in the circuit. kT/C is added as a switch opens, offset and seeded noise at each decision.
`timescale 1ns/10ps

module sar_adc_model (
  input  logic        sample,
  input  logic        cm,
  input  logic        iso,
  input  logic        hold,
  input  logic        latch,
  input  logic [10:0] drvp_b,
  input  logic [10:0] drvn_b,
  input  logic [4:0]  calp_up_b,
  input  logic [4:0]  calp_down,
  input  logic [4:0]  caln_up_b,
  input  logic [4:0]  caln_down,
  input  logic        lsbp_up_b,
  input  logic        lsbp_down,
  input  logic        lsbn_up_b,
  input  logic        lsbn_down,
  output logic        comp
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real FEMTO     = 1e-15;

  // Nodes of one side; bottom plates 0..9 are b0..b9 and 10 is the termination
  localparam int TOP = 0, CMP = 1, LSB = 2, PLATE = 3, NODES = 8;
  localparam int GROUND = -1;
  localparam int BRANCHES = 36;
  localparam int P = 0, N = 1;

  // Parameters, capacitances in fF
  real vrefp = 0.9, vrefn = 0.1, vcm = 0.5, temperature_k = 300.15;
  real cap_msb [10];       // top plate to b5..b9 (b9 without the units behind iso)
  real cap_lsb [11];       // LSB node to b0..b4 and the termination (index 10)
  real cap_iso, cap_bridge;
  real cap_cal [5], cap_plate [5];
  real cap_couple [10];      // wiring between cal plates j < k, pair k (k - 1) / 2 + j
  real cap_top_par, cap_cmp_par, cap_lsb_par;
  real units_msb [10], units_lsb [11], units_iso, units_cal [5];
  real unit_sigma, bridge_sigma, cal_unit_sigma;
  real offset_v, offset_sigma_v, noise_v, tau3;

  // Differential input, set by the testbench: a DC level, a sine and a ramp added
  real dc_v = 0.0, amplitude_v = 0.0, frequency_hz = 0.0;
  real ramp_start_v = 0.0, ramp_rate = 0.0, start_s = 0.0;
  localparam real PI = 3.14159265358979;

  function automatic real input_value(real t);
    return dc_v + amplitude_v * $sin(2.0 * PI * frequency_hz * (t - start_s)) + ramp_start_v + ramp_rate * (t - start_s);
  endfunction

  function automatic real input_slope(real t);
    return 2.0 * PI * frequency_hz * amplitude_v * $cos(2.0 * PI * frequency_hz * (t - start_s)) + ramp_rate;
  endfunction

  // Knobs of the testbench
  real offset_extra_v  = 0.0;  // added to the comparator offset
  real bridge_extra_lsb = 0.0; // moves the bridge error by about this much, through both bridges
  bit  noise_on = 1'b0;
  int  noise_seed = 1;

  // Die: every capacitance of both sides after mismatch, as branches (node, other end, fF).
  // The other end is a node index, GROUND, or -2 - k for bottom plate k.
  int  branch_node [BRANCHES];
  int  branch_other [BRANCHES];
  real branch_cap [2][BRANCHES];
  real die_offset_v;

  // Circuit state
  real v [2][NODES];       // node voltages
  real plate_v [2][11];    // bottom plates
  bit  held [2][NODES];    // node held by a switch or a driver
  real held_v [2][NODES];  // its source
  int  shorted_tristates = 0;
  int  decisions = 0;
  int  current_branch;

  // While sample is on the top plates follow the input, and their level is taken as it opens.
  bit  sample_was_on = 1'b0;

  initial comp = 1'b0;

  // Parameter file of name = value lines, from the fit to the block benches
  task automatic load(input string path);
    int    file, found;
    real   value;
    string line, name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_adc_model: %s not found", path);
    found = 0;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s = %f", name, value) == 2) found += assign_parameter(name, value);
    end
    $fclose(file);
    if (found != 64) $fatal(1, "sar_adc_model: %0d of 64 parameters in %s", found, path);
    build_branches();
    draw_die(0);
  endtask

  function automatic int assign_parameter(string name, real value);
    for (int k = 0; k < 5; k++) begin
      if (name == $sformatf("cap_msb%0d", k + 5)) begin cap_msb[k + 5] = value; return 1; end
      if (name == $sformatf("units_msb%0d", k + 5)) begin units_msb[k + 5] = value; return 1; end
      if (name == $sformatf("cap_lsb%0d", k)) begin cap_lsb[k] = value; return 1; end
      if (name == $sformatf("units_lsb%0d", k)) begin units_lsb[k] = value; return 1; end
      if (name == $sformatf("cap_cal%0d", k)) begin cap_cal[k] = value; return 1; end
      if (name == $sformatf("units_cal%0d", k)) begin units_cal[k] = value; return 1; end
      if (name == $sformatf("cap_plate%0d", k)) begin cap_plate[k] = value; return 1; end
    end
    for (int n = 0; n < 25; n++)
      if (n % 5 < n / 5 && name == $sformatf("cap_couple%0d%0d", n % 5, n / 5)) begin
        cap_couple[(n / 5) * (n / 5 - 1) / 2 + n % 5] = value;
        return 1;
      end
    if (name == "cap_term") cap_lsb[10] = value;
    else if (name == "units_term") units_lsb[10] = value;
    else if (name == "cap_iso") cap_iso = value;
    else if (name == "units_iso") units_iso = value;
    else if (name == "cap_bridge") cap_bridge = value;
    else if (name == "cap_top_par") cap_top_par = value;
    else if (name == "cap_cmp_par") cap_cmp_par = value;
    else if (name == "cap_lsb_par") cap_lsb_par = value;
    else if (name == "unit_sigma") unit_sigma = value;
    else if (name == "bridge_sigma") bridge_sigma = value;
    else if (name == "cal_unit_sigma") cal_unit_sigma = value;
    else if (name == "offset_v") offset_v = value;
    else if (name == "offset_sigma_v") offset_sigma_v = value;
    else if (name == "noise_v") noise_v = value;
    else if (name == "tau3") tau3 = value;
    else if (name == "vrefp") vrefp = value;
    else if (name == "vrefn") vrefn = value;
    else if (name == "vcm") vcm = value;
    else if (name == "temperature_k") temperature_k = value;
    else return 0;
    return 1;
  endfunction

  // Branch order: b5..b9 on the top plate, the iso units, b0..b4 and Ct on the LSB node, the
  // bridge, the three node parasitics, each cal capacitor with its plate's parasitic, then the
  // wiring between each pair of cal plates
  function automatic void build_branches();
    for (int k = 5; k <= 9; k++) connect(k - 5, TOP, -2 - k);
    connect(5, CMP, -2 - 9);
    for (int k = 0; k < 5; k++) connect(6 + k, LSB, -2 - k);
    connect(11, LSB, -2 - 10);
    connect(12, TOP, LSB);
    connect(13, TOP, GROUND);
    connect(14, CMP, GROUND);
    connect(15, LSB, GROUND);
    for (int k = 0; k < 5; k++) begin
      connect(16 + 2 * k, LSB, PLATE + k);
      connect(17 + 2 * k, PLATE + k, GROUND);
    end
    for (int k = 1; k < 5; k++)
      for (int j = 0; j < k; j++) connect(26 + k * (k - 1) / 2 + j, PLATE + j, PLATE + k);
  endfunction

  function automatic void connect(int b, int node, int other);
    branch_node[b] = node;
    branch_other[b] = other;
  endfunction

  // Seeded draws: one sequence for the die, one for noise
  int die_state = 0;

  function automatic real gauss_die();
    return $dist_normal(die_state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real gauss_noise();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // A bit of n units is drawn as one capacitor whose relative sigma is unit_sigma / sqrt(n).
  // Seed 0 is the nominal die.
  task automatic draw_die(input int seed);
    real draw [BRANCHES];
    die_state = seed;
    for (int side = 0; side < 2; side++) begin
      for (int k = 5; k <= 9; k++) draw[k - 5] = cap_msb[k] * scatter(seed, unit_sigma, units_msb[k]);
      draw[5] = cap_iso * scatter(seed, unit_sigma, units_iso);
      for (int k = 0; k < 5; k++) draw[6 + k] = cap_lsb[k] * scatter(seed, unit_sigma, units_lsb[k]);
      draw[11] = cap_lsb[10] * scatter(seed, unit_sigma, units_lsb[10]);
      draw[12] = cap_bridge * scatter(seed, bridge_sigma, 1.0) * (1.0 + bridge_extra_lsb / 32.0);
      draw[13] = cap_top_par;
      draw[14] = cap_cmp_par;
      draw[15] = cap_lsb_par;
      for (int k = 0; k < 5; k++) begin
        draw[16 + 2 * k] = cap_cal[k] * scatter(seed, cal_unit_sigma, units_cal[k]);
        draw[17 + 2 * k] = cap_plate[k];
      end
      for (int pair = 0; pair < 10; pair++) draw[26 + pair] = cap_couple[pair];
      for (int b = 0; b < BRANCHES; b++) branch_cap[side][b] = draw[b];
    end
    die_offset_v = offset_v;
    if (seed != 0) die_offset_v += offset_sigma_v * gauss_die();
  endtask

  function automatic real scatter(int seed, real sigma, real units);
    if (seed == 0 || units <= 0.0) return 1.0;
    return 1.0 + sigma / $sqrt(units) * gauss_die();
  endfunction

  // Scratch of one side's solve
  real plates [11];
  bit  hold_now [NODES];
  real source [NODES];
  real volts [NODES];
  real q [NODES];
  int  unknown [NODES];
  real a [NODES][NODES];
  real rhs [NODES];
  real x [NODES];
  int  count;

  task automatic tristate(input logic up_b, input logic down, output real level, output bit driven);
    driven = 1'b1;
    level = 0.0;
    if (!up_b && down) begin
      shorted_tristates++;
      level = (vrefp + vrefn) / 2.0;
    end else if (!up_b) level = vrefp;
    else if (down) level = vrefn;
    else driven = 1'b0;
  endtask

  // Bottom plates and holding sources from the controls
  task automatic read_controls(input int side);
    logic [10:0] drive_b;
    logic [4:0]  up_b, down;
    logic        lsb_up_b, lsb_down;
    real         level;
    bit          driven;
    drive_b  = side == P ? drvp_b : drvn_b;
    up_b     = side == P ? calp_up_b : caln_up_b;
    down     = side == P ? calp_down : caln_down;
    lsb_up_b = side == P ? lsbp_up_b : lsbn_up_b;
    lsb_down = side == P ? lsbp_down : lsbn_down;

    for (int k = 0; k < 11; k++) plates[k] = drive_b[k] ? vrefn : vrefp;
    for (int n = 0; n < NODES; n++) begin
      hold_now[n] = 1'b0;
      source[n] = 0.0;
    end

    if (sample || cm) begin
      hold_now[TOP] = 1'b1;
      source[TOP] = sample ? vcm + (side == P ? 0.5 : -0.5) * input_value($realtime * 1e-9) : vcm;
    end
    if (hold) begin
      hold_now[CMP] = 1'b1;
      source[CMP] = vcm;
    end
    if (iso && (hold_now[TOP] || hold_now[CMP])) begin
      source[TOP] = hold_now[TOP] ? source[TOP] : source[CMP];
      source[CMP] = source[TOP];
      hold_now[TOP] = 1'b1;
      hold_now[CMP] = 1'b1;
    end

    tristate(lsb_up_b, lsb_down, level, driven);
    hold_now[LSB] = driven;
    source[LSB] = level;
    for (int k = 0; k < 5; k++) begin
      tristate(up_b[k], down[k], level, driven);
      hold_now[PLATE + k] = driven;
      source[PLATE + k] = level;
    end
  endtask

  // Charge on node n against every capacitor on it, at the old plates
  function automatic real charge(int side, int n);
    real total = 0.0;
    int  other;
    for (int b = 0; b < BRANCHES; b++) begin
      other = branch_other[b];
      if (branch_node[b] == n) begin
        if (other == GROUND) total += branch_cap[side][b] * volts[n];
        else if (other < GROUND) total += branch_cap[side][b] * (volts[n] - plate_v[side][-2 - other]);
        else total += branch_cap[side][b] * (volts[n] - volts[other]);
      end else if (other == n) begin
        total += branch_cap[side][b] * (volts[n] - volts[branch_node[b]]);
      end
    end
    return total;
  endfunction

  function automatic real node_cap(int side, int n);
    real total = 0.0;
    for (int b = 0; b < BRANCHES; b++)
      if (branch_node[b] == n || branch_other[b] == n) total += branch_cap[side][b];
    return total;
  endfunction

  // The sampled input lags by tau3 * vd^2 * dvd/dt, the odd part of the gate's tracking error.
  function automatic real sampled_input(int side);
    real t, vd, taken;
    t = $realtime * 1e-9;
    vd = input_value(t);
    taken = vd - tau3 * vd * vd * input_slope(t);
    return vcm + (side == P ? 0.5 : -0.5) * taken;
  endfunction

  // Matrix row of every unknown node: sum of C (V - V_other) = Q
  function automatic void add_branch(int side, int n, int other);
    real c;
    int  g;
    c = branch_cap[side][current_branch];
    g = unknown[n];
    if (g < 0) return;
    a[g][g] += c;
    if (other >= 0 && unknown[other] >= 0) a[g][unknown[other]] -= c;
    else if (other < GROUND) rhs[g] += c * plates[-2 - other];
    else if (other >= 0) rhs[g] += c * volts[other];
  endfunction

  function automatic void add_branches(int side);
    for (int b = 0; b < BRANCHES; b++) begin
      current_branch = b;
      add_branch(side, branch_node[b], branch_other[b]);
      if (branch_other[b] >= 0) add_branch(side, branch_other[b], branch_node[b]);
    end
  endfunction

  function automatic void solve_nodes();
    real factor, sum;
    for (int g = 0; g < count; g++)
      for (int h = g + 1; h < count; h++) begin
        factor = a[h][g] / a[g][g];
        for (int k = g; k < count; k++) a[h][k] -= factor * a[g][k];
        rhs[h] -= factor * rhs[g];
      end
    for (int g = count - 1; g >= 0; g--) begin
      sum = rhs[g];
      for (int h = g + 1; h < count; h++) sum -= a[g][h] * x[h];
      x[g] = sum / a[g][g];
    end
  endfunction

  // Charge conservation on the floating nodes after a control change. iso joins the top plate
  // and the comparator input into one node.
  task automatic settle(input int side);
    read_controls(side);

    // A node that a switch has just let go starts from its source, with kT/C
    for (int n = 0; n < NODES; n++) begin
      volts[n] = v[side][n];
      if (held[side][n] && !hold_now[n]) begin
        volts[n] = (n == TOP && sample_was_on) ? sampled_input(side) : held_v[side][n];
        if (noise_on) volts[n] += $sqrt(BOLTZMANN * temperature_k / (node_cap(side, n) * FEMTO)) * gauss_noise();
      end
    end
    for (int n = 0; n < NODES; n++) q[n] = charge(side, n);

    // Unknowns: one per floating node, with the comparator input folded into the top plate under iso
    count = 0;
    for (int n = 0; n < NODES; n++) begin
      unknown[n] = -1;
      if (!hold_now[n] && !(iso && n == CMP)) begin
        unknown[n] = count;
        count = count + 1;
      end
    end
    if (iso && !hold_now[CMP]) unknown[CMP] = unknown[TOP];
    for (int n = 0; n < NODES; n++) if (hold_now[n]) volts[n] = source[n];

    for (int g = 0; g < NODES; g++) begin
      rhs[g] = 0.0;
      for (int h = 0; h < NODES; h++) a[g][h] = 0.0;
    end
    for (int n = 0; n < NODES; n++) if (unknown[n] >= 0) rhs[unknown[n]] += q[n];
    add_branches(side);
    solve_nodes();

    for (int n = 0; n < NODES; n++) begin
      v[side][n] = unknown[n] >= 0 ? x[unknown[n]] : volts[n];
      held[side][n] = hold_now[n];
      held_v[side][n] = source[n];
    end
    for (int k = 0; k < 11; k++) plate_v[side][k] = plates[k];
  endtask

  // Complements and mirrors follow their flops a delta later, so the network is solved 10 ps after
  // a change, once every control of that edge has arrived.
  always @(sample or cm or iso or hold or drvp_b or drvn_b or calp_up_b or calp_down or caln_up_b or
           caln_down or lsbp_up_b or lsbp_down or lsbn_up_b or lsbn_down) begin
    #0.01;
    settle(P);
    settle(N);
    sample_was_on = sample;
  end

  always @(posedge latch) begin
    real difference;
    difference = v[P][CMP] - v[N][CMP] - die_offset_v - offset_extra_v;
    if (noise_on) difference += noise_v * gauss_noise();
    decisions++;
    comp <= #5 difference > 0.0;
  end

  // Bridge error of the present die with the cal plates given in floated (1 = floated), in LSB
  // where b5 alone is 32: E = W(b4..b0 and Ct) - W(b5), differential, iso on
  function automatic real bridge_error_lsb(logic [4:0] floated);
    real lsb_side, b5;
    lsb_side = 0.0;
    b5 = 0.0;
    for (int side = 0; side < 2; side++) begin
      lsb_side += step_response(side, 11'b100_0001_1111, floated);
      b5 += step_response(side, 11'b000_0010_0000, floated);
    end
    return 32.0 * (lsb_side - b5) / b5;
  endfunction

  // Code of an exact search on the weights that prepare_exact found, for the testbench. Each
  // trial raises the P plate and keeps it only while the comparator input stays at or below
  // zero, so the data word (the complement of the plate code) is the smallest one whose level
  // is at or below zero.
  real code_weight [10];
  real code_input_gain;

  function automatic void prepare_exact(logic [4:0] floated);
    for (int k = 0; k < 10; k++) begin
      code_weight[k] = 0.0;
      for (int side = 0; side < 2; side++) code_weight[k] += (vrefp - vrefn) * step_response(side, 11'd1 << k, floated);
    end
    code_input_gain = 0.5 * (input_response(P, floated) + input_response(N, floated));
  endfunction

  function automatic int exact_code(real vin);
    real base;
    int  low, high, middle;
    base = vin * code_input_gain - die_offset_v - offset_extra_v;
    low = 0;
    high = 1023;
    while (low < high) begin
      middle = (low + high) / 2;
      if (search_level(middle, base) <= 0.0) high = middle;
      else low = middle + 1;
    end
    return low;
  endfunction

  // Comparator input with data word d, from the mid-code start: P plate k moves by
  // (1 - d[k]) - mid[k] steps of vrefp - vrefn, and its N partner the other way
  function automatic real search_level(int data_word, real base);
    real level = base;
    for (int k = 0; k < 10; k++) level += code_weight[k] * ((1 - ((data_word >> k) & 1)) - (k == 9 ? 1 : 0));
    return level;
  endfunction

  // Top-plate step for a 1 V sampled input on this side, with the LSB node held while sampling
  function automatic real input_response(int side, logic [4:0] floated);
    real on_top;
    on_top = 0.0;
    for (int b = 0; b < BRANCHES; b++)
      if (branch_node[b] == TOP) on_top += branch_cap[side][b];
    for (int k = 0; k < 11; k++) plates[k] = 0.0;
    setup_static(side, floated);
    rhs[unknown[TOP]] += on_top;
    rhs[unknown[LSB]] -= branch_cap[side][12];
    solve_nodes();
    return x[unknown[TOP]];
  endfunction

  // Top-plate step for a 1 V rise of the plates in mask, with the top plate, comparator input and
  // LSB node floating, kept cal plates held and floated ones floating
  function automatic real step_response(int side, logic [10:0] mask, logic [4:0] floated);
    for (int k = 0; k < 11; k++) plates[k] = mask[k] ? 1.0 : 0.0;
    setup_static(side, floated);
    solve_nodes();
    return x[unknown[TOP]];
  endfunction

  function automatic void setup_static(int side, logic [4:0] floated);
    for (int n = 0; n < NODES; n++) volts[n] = 0.0;
    for (int n = 0; n < NODES; n++) unknown[n] = -1;
    unknown[TOP] = 0;
    unknown[CMP] = 0;
    unknown[LSB] = 1;
    count = 2;
    for (int k = 0; k < 5; k++)
      if (floated[k]) begin
        unknown[PLATE + k] = count;
        count = count + 1;
      end
    for (int g = 0; g < NODES; g++) begin
      rhs[g] = 0.0;
      for (int h = 0; h < NODES; h++) a[g][h] = 0.0;
    end
    add_branches(side);
  endfunction

endmodule
