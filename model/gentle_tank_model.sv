`timescale 1ns/1ps

module gentle_tank_model #(
  parameter int DIVIDE = 4
) (
  input  real        vcore,
  input  logic [5:0] code,
  input  logic [8:0] fine,
  input  logic       en,
  output real        freq_mhz,
  output real        amp_mv,
  output real        lo_mv,
  output logic       running,
  output logic       lo_div
);

  `include "gentle_tank_params.svh"

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = 1.0;
  localparam real RUNNING_SHARE = 0.1;

  function automatic real rail_table(input int which, input int i);
    case (which)
      0: return c_pair[i];
      1: return g_pair[i];
      2: return c_fine_top[i];
      3: return g_fine_top[i];
      4: return c_fine_bottom[i];
      default: return g_fine_bottom[i];
    endcase
  endfunction

  // rail tables, held flat outside the rail range
  function automatic real rail_lookup(input real v, input int which);
    real y0, y1, x0, x1;
    int i;
    if (v <= rail[0]) i = 1;
    else if (v >= rail[RAIL_POINTS-1]) i = RAIL_POINTS - 1;
    else for (i = 1; i < RAIL_POINTS - 1 && v > rail[i]; i++) ;
    x0 = rail[i-1];
    x1 = rail[i];
    y0 = rail_table(which, i-1);
    y1 = rail_table(which, i);
    if (v <= x0) return y0;
    if (v >= x1) return y1;
    return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
  endfunction

  function automatic real swing_table(input int which, input int i);
    case (which)
      0: return c_swing_low[i];
      1: return g_swing_low[i];
      2: return c_swing_high0[i];
      3: return g_swing_high0[i];
      4: return c_swing_high63[i];
      5: return g_swing_high63[i];
      default: return buffer_gain[i];
    endcase
  endfunction

  // amplitudes above the grid extend the last segment, because the final
  // amplitude at the top of the rail range lies beyond the drive runs
  function automatic real swing_lookup(input real a, input int which);
    int i;
    if (a <= swing[0]) return swing_table(which, 0);
    for (i = 1; i < SWING_POINTS - 1 && a > swing[i]; i++) ;
    return swing_table(which, i-1) + (swing_table(which, i) - swing_table(which, i-1))
           * (a - swing[i-1]) / (swing[i] - swing[i-1]);
  endfunction

  // share of the bank's unit cells that are switched on
  function automatic real share_on(input logic [5:0] c);
    return real'(c) / 63.0;
  endfunction

  // excess of the large-signal capacitance or conductance over the small-signal one
  function automatic real swing_excess(input logic [5:0] c, input real v, input real a,
                                       input int is_g);
    real high, low, spread, t;
    spread = swing_lookup(a, 4 + is_g) - swing_lookup(a, 2 + is_g);
    high = swing_lookup(a, 2 + is_g) + share_on(c) * spread;
    low = swing_lookup(a, is_g) + (share_on(c) - SWING_CODE_LOW / 63.0) * spread;
    t = (v - SWING_RAIL_LOW) / (SWING_RAIL_HIGH - SWING_RAIL_LOW);
    if (t < 0.0) t = 0.0;
    if (t > 1.0) t = 1.0;
    return low + t * (high - low);
  endfunction

  // fine control against mid-range: the gate-bias share moves vg, the varactor share vx.
  // Each share scales a small-signal offset against the rail, and the offset moves
  // linearly with the amplitude to its value at the drive amplitude, held above it.
  function automatic real fine_excess(input logic [8:0] f, input real v, input real a,
                                      input int is_g);
    real w, top_swing, bottom_swing, top, bottom;
    top_swing = (is_g != 0) ? G_FINE_TOP_SWING : C_FINE_TOP_SWING;
    bottom_swing = (is_g != 0) ? G_FINE_BOTTOM_SWING : C_FINE_BOTTOM_SWING;
    w = a / FINE_SWING;
    if (w > 1.0) w = 1.0;
    top = rail_lookup(v, 2 + is_g) + w * (top_swing - rail_lookup(SWING_RAIL_HIGH, 2 + is_g));
    bottom = rail_lookup(v, 4 + is_g) + w * (bottom_swing - rail_lookup(SWING_RAIL_HIGH, 4 + is_g));
    return fine_top[f] * top + fine_bottom[f] * bottom;
  endfunction

  // capacitance a side: fixed part, bits, pair against the rail, swing, fine control, buffer
  function automatic real c_side(input logic [5:0] c, input logic [8:0] f, input real v,
                                 input real a);
    real total;
    total = C_FIXED + rail_lookup(v, 0) + swing_excess(c, v, a, 0) + fine_excess(f, v, a, 0) + C_BUF;
    for (int b = 0; b < 6; b++) total += c[b] ? c_bit_on[b] : c_bit_off[b];
    return total;
  endfunction

  // net conductance a side, negative while the pair gains on the losses
  function automatic real g_net(input logic [5:0] c, input logic [8:0] f, input real v,
                                input real a);
    real total;
    total = G_TANK + G_BUF + rail_lookup(v, 1) + swing_excess(c, v, a, 1) + fine_excess(f, v, a, 1);
    for (int b = 0; b < 6; b++) if (c[b]) total += g_bit[b];
    return total;
  endfunction

  function automatic real frequency_hz(input logic [5:0] c, input logic [8:0] f, input real v,
                                       input real a);
    return 1.0 / (2.0 * PI * $sqrt(L_TANK * c_side(c, f, v, a)));
  endfunction

  // settled amplitude a side, where the net conductance crosses zero
  function automatic real final_amplitude(input logic [5:0] c, input logic [8:0] f, input real v);
    real g0, g1;
    int i;
    g0 = g_net(c, f, v, swing[0]);
    if (g0 >= 0.0) return 0.0;
    for (i = 1; i < SWING_POINTS; i++) begin
      g1 = g_net(c, f, v, swing[i]);
      if (g1 >= 0.0) return swing[i-1] + (swing[i] - swing[i-1]) * g0 / (g0 - g1);
      g0 = g1;
    end
    g0 = g_net(c, f, v, swing[SWING_POINTS-2]);
    if (g1 <= g0) return swing[SWING_POINTS-1];
    return swing[SWING_POINTS-1] - g1 * (swing[SWING_POINTS-1] - swing[SWING_POINTS-2]) / (g1 - g0);
  endfunction

  real amplitude;
  real deficit;
  real settled;
  real growth;
  logic sustained;
  logic was_sustained;
  real last_vcore;
  logic [5:0] last_code;
  logic [8:0] last_fine;
  logic last_en;
  real divider_phase;
  logic divider_level;
  real rate;
  real reach;
  int edges;

  initial begin
    amplitude = 0.0;
    deficit = 0.0;
    settled = 0.0;
    growth = 0.0;
    sustained = 1'b0;
    was_sustained = 1'b0;
    last_vcore = -1.0;
    last_code = 6'd0;
    last_fine = 9'd0;
    last_en = 1'b0;
    divider_phase = 0.0;
    divider_level = 1'b0;
    freq_mhz = 0.0;
    amp_mv = 0.0;
    lo_mv = 0.0;
    running = 1'b0;
    lo_div = 1'b0;
  end

  always begin
    #(STEP_NS);

    // operating point, again only when an input moved
    if (vcore != last_vcore || code != last_code || fine != last_fine || en != last_en) begin
      sustained = en && g_net(code, fine, vcore, 0.0) < 0.0;
      settled = sustained ? final_amplitude(code, fine, vcore) : 0.0;
      if (en)
        growth = -g_net(code, fine, vcore, 0.0) / (2.0 * c_side(code, fine, vcore, 0.0));
      else
        growth = -(G_TANK + G_BUF) / (2.0 * c_side(code, fine, 0.0, 0.0));
      last_vcore = vcore;
      last_code = code;
      last_fine = fine;
      last_en = en;
    end

    // rail or en rising: seed the envelope and lift the gate bias
    if (sustained && !was_sustained) begin
      if (amplitude < A_SEED) amplitude = A_SEED;
      deficit = GATE_DEFICIT;
    end
    was_sustained = sustained;

    // envelope dA/dt = growth * A * (1 - (A / settled)^2), solved exactly over the step
    // so that the 1 ns step stays stable at any growth rate
    if (sustained)
      amplitude = settled / $sqrt(1.0 + ((settled / amplitude) ** 2 - 1.0)
                  * $exp(-2.0 * growth * STEP_NS * 1.0e-9));
    else
      amplitude = amplitude * $exp(growth * STEP_NS * 1.0e-9);
    if (amplitude < 1.0e-9) amplitude = 0.0;

    deficit = deficit * $exp(-STEP_NS / TAU_GATE_NS);

    amp_mv = 2.0e3 * amplitude;
    lo_mv = amp_mv * swing_lookup(amplitude, 6);
    freq_mhz = sustained ? 1.0e-6 * frequency_hz(code, fine, vcore, amplitude) * (1.0 - deficit) : 0.0;
    running = sustained && amplitude > RUNNING_SHARE * settled;

    // lo_div edges over the coming step. Each edge is scheduled from the step's start by
    // its own delay, taken from the accumulated phase of the divided clock, so the 1 ps
    // rounding of the delays does not add up over millions of edges.
    if (running) begin
      rate = 2.0e-3 * freq_mhz / DIVIDE;
      reach = divider_phase + rate * STEP_NS;
      edges = int'($floor(reach));
      for (int k = 1; k <= edges; k++) begin
        divider_level = ~divider_level;
        /* verilator lint_off ZERODLY */
        lo_div <= #((k - divider_phase) / rate) divider_level;
        /* verilator lint_on ZERODLY */
      end
      divider_phase = reach - edges;
    end else begin
      divider_phase = 0.0;
      divider_level = 1'b0;
      lo_div <= 1'b0;
    end
  end

endmodule
