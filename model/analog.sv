`timescale 1ps / 1fs

// Real-number model of the analog core: twenty latched cells steering their
// currents between IOUTP and IOUTN, each output into 50 ohm to VDD and its
// capacitance. Every parameter is read from a file that the model bench writes
// from transistor runs (load_parameters); all currents are in A, times in s.
// Tasks and functions are static, because vvp 13 crashed at start-up with
// this many automatic ones in one module.
module huesteer_analog #(
    parameter real StepPs = 20.0
) (
    input  logic        clk,
    input  logic [19:0] lines,
    output real         ioutp,
    output real         ioutn,
    output real         voutp,
    output real         voutn
);
  localparam int Cells = 20;
  localparam int MaxUnits = 128;
  localparam real Tail = 15.0;

  // supply and loads
  real vdd = 1.2;
  real load = 50.0;
  real cap = 2.0e-12;

  // Each cell's current on the output it is steered to, and its leakage into
  // the other, as i = a + g (v - vdd) of that output's voltage v. Both come
  // from the cell's own transistor sweeps, so a cell's output conductance and
  // its two switches' mismatch stay in.
  real on_p[Cells], on_p_g[Cells], on_n[Cells], on_n_g[Cells];
  real leak_p[Cells], leak_p_g[Cells], leak_n[Cells], leak_n_g[Cells];

  // switching instant after the falling clock edge, settling time constant,
  // and the charge that the gate swing couples into the output the cell moves
  // to (taken out of the other), released with the same time constant
  real delay[Cells], tau[Cells], charge[Cells];

  // units: the cell each drives, its share of that cell's current and its
  // relative error (a gradient, a bowl or a mismatch draw)
  int units = 0;
  int unit_cell[MaxUnits];
  real unit_share[MaxUnits], unit_error[MaxUnits];
  real scale[Cells];

  // steering state: share of each cell on IOUTP, moving from steer_from to
  // steer_to with time constant tau from steer_start
  real steer_from[Cells], steer_to[Cells], steer_start[Cells];
  real kick_size[Cells];
  logic [19:0] held = '0;
  logic [19:0] moving = '0;
  int moving_cells[Cells];
  int moving_count = 0;
  real fixed_a_p, fixed_g_p, fixed_a_n, fixed_g_n;
  real vp, vn, last = 0.0;
  real area_p = 0.0, area_n = 0.0;
  bit unknown = 1'b0;
  event kick;
  bit dc = 1'b0;

  function real nan();
    return $sqrt(-1.0);
  endfunction

  task read_real(input int file, output real value);
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "model parameters: number missing or not numeric");
  endtask

  task read_int(input int file, output int value);
    if ($fscanf(file, "%d", value) != 1) $fatal(1, "model parameters: count missing or not numeric");
  endtask

  // vdd load cap, then per cell: on_p on_p_g on_n on_n_g leak_p leak_p_g leak_n leak_n_g delay tau charge,
  // then the unit count and per unit: cell share error
  task load_parameters(input string path);
    int file;
    real extra;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    read_real(file, vdd);
    read_real(file, load);
    read_real(file, cap);
    for (int k = 0; k < Cells; k++) begin
      read_real(file, on_p[k]);
      read_real(file, on_p_g[k]);
      read_real(file, on_n[k]);
      read_real(file, on_n_g[k]);
      read_real(file, leak_p[k]);
      read_real(file, leak_p_g[k]);
      read_real(file, leak_n[k]);
      read_real(file, leak_n_g[k]);
      read_real(file, delay[k]);
      read_real(file, tau[k]);
      read_real(file, charge[k]);
      if (tau[k] <= 0.0 || delay[k] < 0.0) $fatal(1, "model parameters: cell %0d timing out of range", k);
    end
    read_int(file, units);
    if (units < Cells || units > MaxUnits) $fatal(1, "model parameters: %0d units", units);
    for (int u = 0; u < units; u++) begin
      read_int(file, unit_cell[u]);
      read_real(file, unit_share[u]);
      read_real(file, unit_error[u]);
      if (unit_cell[u] < 0 || unit_cell[u] >= Cells) $fatal(1, "model parameters: unit %0d on no cell", u);
    end
    if ($fscanf(file, "%f", extra) == 1) $fatal(1, "model parameters: more numbers than expected");
    $fclose(file);

    // each cell is the sum of its units
    for (int k = 0; k < Cells; k++) scale[k] = 0.0;
    for (int u = 0; u < units; u++) scale[unit_cell[u]] += unit_share[u] * (1.0 + unit_error[u]);
    for (int k = 0; k < Cells; k++)
      if (scale[k] == 0.0) $fatal(1, "model parameters: cell %0d has no unit", k);
    settle_now();
  endtask

  // ideal cells of whole LSBs with no output conductance, for the logic bench
  task ideal_parameters(input real lsb);
    int weight[Cells];
    for (int k = 0; k < Cells; k++) begin
      weight[k] = k < 15 ? 16 : k < 18 ? 4 : k == 18 ? 2 : 1;
      on_p[k] = weight[k] * lsb;
      on_n[k] = weight[k] * lsb;
      on_p_g[k] = 0.0;
      on_n_g[k] = 0.0;
      leak_p[k] = 0.0;
      leak_p_g[k] = 0.0;
      leak_n[k] = 0.0;
      leak_n_g[k] = 0.0;
      delay[k] = 50e-12;
      tau[k] = 40e-12;
      charge[k] = 0.0;
      scale[k] = 1.0;
    end
    settle_now();
  endtask

  // share of cell k on IOUTP at a time in ps
  function real steer(input int k, input real now);
    if (now <= steer_start[k]) return steer_from[k];
    return steer_to[k] + (steer_from[k] - steer_to[k]) * $exp(-(now - steer_start[k]) * 1e-12 / tau[k]);
  endfunction

  // mean share of cell k on IOUTP from t1 to t2 in ps, exact for the exponential
  function real steer_mean(input int k, input real t1, t2);
    real begin_move, decay;
    if (t2 <= steer_start[k]) return steer_from[k];
    begin_move = t1 > steer_start[k] ? t1 : steer_start[k];
    decay = tau[k] * 1e12 * ($exp(-(begin_move - steer_start[k]) * 1e-12 / tau[k])
                             - $exp(-(t2 - steer_start[k]) * 1e-12 / tau[k]));
    return (steer_from[k] * (begin_move - t1) + steer_to[k] * (t2 - begin_move)
            + (steer_from[k] - steer_to[k]) * decay) / (t2 - t1);
  endfunction

  // mean feedthrough current of cell k into IOUTP from t1 to t2 in ps
  function real kick_mean(input int k, input real t1, t2);
    real begin_move;
    if (t2 <= steer_start[k]) return 0.0;
    begin_move = t1 > steer_start[k] ? t1 : steer_start[k];
    return kick_size[k] * charge[k] * ($exp(-(begin_move - steer_start[k]) * 1e-12 / tau[k])
                                       - $exp(-(t2 - steer_start[k]) * 1e-12 / tau[k])) / ((t2 - t1) * 1e-12);
  endfunction

  // output equations: the cells sink a + g (v - vdd) in total, the load
  // returns (vdd - v) / load, the capacitance takes the difference
  task add_cell(input int k, input real s, inout real a_p, g_p, a_n, g_n);
    a_p += scale[k] * (s * on_p[k] + (1.0 - s) * leak_p[k]);
    g_p += scale[k] * (s * on_p_g[k] + (1.0 - s) * leak_p_g[k]);
    a_n += scale[k] * ((1.0 - s) * on_n[k] + s * leak_n[k]);
    g_n += scale[k] * ((1.0 - s) * on_n_g[k] + s * leak_n_g[k]);
  endtask

  // cells at rest are summed once, moving ones at every step
  task refold();
    moving_count = 0;
    for (int k = 0; k < Cells; k++)
      if (moving[k]) begin
        moving_cells[moving_count] = k;
        moving_count++;
      end
    fixed_a_p = 0.0;
    fixed_g_p = 0.0;
    fixed_a_n = 0.0;
    fixed_g_n = 0.0;
    for (int k = 0; k < Cells; k++)
      if (!moving[k]) add_cell(k, steer_to[k], fixed_a_p, fixed_g_p, fixed_a_n, fixed_g_n);
  endtask

  task sums(input real now, output real a_p, g_p, a_n, g_n);
    a_p = fixed_a_p;
    g_p = fixed_g_p;
    a_n = fixed_a_n;
    g_n = fixed_g_n;
    for (int m = 0; m < moving_count; m++)
      add_cell(moving_cells[m], steer(moving_cells[m], now), a_p, g_p, a_n, g_n);
  endtask

  // the same, averaged over a span, so that every span carries the cells' exact charge
  task span_sums(input real t1, t2, output real a_p, g_p, a_n, g_n);
    real kick;
    a_p = fixed_a_p;
    g_p = fixed_g_p;
    a_n = fixed_a_n;
    g_n = fixed_g_n;
    for (int m = 0; m < moving_count; m++) begin
      add_cell(moving_cells[m], steer_mean(moving_cells[m], t1, t2), a_p, g_p, a_n, g_n);
      kick = scale[moving_cells[m]] * kick_mean(moving_cells[m], t1, t2);
      a_p += kick;
      a_n -= kick;
    end
  endtask

  function real settled(input real a, g);
    return vdd - load * a / (1.0 + load * g);
  endfunction

  task publish(input real a_p, g_p, a_n, g_n);
    if (unknown) begin
      ioutp = nan();
      ioutn = nan();
      voutp = nan();
      voutn = nan();
    end else begin
      ioutp = a_p + g_p * (vp - vdd);
      ioutn = a_n + g_n * (vn - vdd);
      voutp = vp;
      voutn = vn;
    end
  endtask

  task settle_now();
    real a_p, g_p, a_n, g_n;
    catch_up($realtime);
    for (int k = 0; k < Cells; k++) begin
      steer_from[k] = held[k];
      steer_to[k] = held[k];
      steer_start[k] = $realtime;
      moving[k] = 1'b0;
    end
    refold();
    sums($realtime, a_p, g_p, a_n, g_n);
    vp = settled(a_p, g_p);
    vn = settled(a_n, g_n);
    publish(a_p, g_p, a_n, g_n);
  endtask

  // with dc set, every change lands on its settled outputs at once
  task set_dc(input bit on);
    dc = on;
  endtask

  // Moves the outputs from the last update to now with the cell currents of
  // now, which is exact for cells at rest, and integrates the load voltages
  // for period averages.
  task catch_up(input real now);
    real a_p, g_p, a_n, g_n, span;
    bit rested;
    span = (now - last) * 1e-12;
    if (span <= 0.0) return;
    span_sums(last, now, a_p, g_p, a_n, g_n);
    relax(vp, area_p, a_p, g_p, span);
    relax(vn, area_n, a_n, g_n, span);
    last = now;
    sums(now, a_p, g_p, a_n, g_n);

    // a cell comes to rest Tail time constants after it starts
    rested = 1'b0;
    for (int m = 0; m < moving_count; m++)
      if (now > steer_start[moving_cells[m]] + Tail * tau[moving_cells[m]] * 1e12) begin
        moving[moving_cells[m]] = 1'b0;
        steer_from[moving_cells[m]] = steer_to[moving_cells[m]];
        rested = 1'b1;
      end
    if (rested) begin
      refold();
      sums(now, a_p, g_p, a_n, g_n);
    end
    publish(a_p, g_p, a_n, g_n);
  endtask

  // C dv/dt = (vdd - v) / load - (a + g (v - vdd)) over a span with a and g held
  task relax(inout real v, inout real area, input real a, g, span);
    real final_v, time_constant, decay;
    final_v = settled(a, g);
    time_constant = load * cap / (1.0 + load * g);
    decay = $exp(-span / time_constant);
    area += final_v * span + (v - final_v) * time_constant * (1.0 - decay);
    v = final_v + (v - final_v) * decay;
  endtask

  task at_rest(output bit rest);
    real a_p, g_p, a_n, g_n, step_p, step_n;
    rest = 1'b0;
    if (moving == '0) begin
      sums(last, a_p, g_p, a_n, g_n);
      step_p = settled(a_p, g_p) - vp;
      step_n = settled(a_n, g_n) - vn;
      rest = step_p * step_p + step_n * step_n < 1e-24;
    end
  endtask

  // latches, transparent while clk is low
  always @(clk or lines) begin
    if (!clk) begin
      catch_up($realtime);
      if ($isunknown(lines)) begin
        unknown = 1'b1;
        publish(0.0, 0.0, 0.0, 0.0);
      end else if (dc) begin
        unknown = 1'b0;
        held = lines;
        settle_now();
      end else begin
        unknown = 1'b0;
        for (int k = 0; k < Cells; k++)
          if (lines[k] !== held[k]) begin
            steer_from[k] = steer(k, $realtime);
            steer_to[k] = lines[k];
            steer_start[k] = $realtime + delay[k] * 1e12;
            kick_size[k] = steer_to[k] - steer_from[k];
            moving[k] = 1'b1;
          end
        held = lines;
        refold();
        catch_up($realtime);
        ->kick;
      end
    end
  end

  // time steps while a cell moves, then steps that double until the outputs
  // land on their settled values, then none until the next change
  always begin : stepping
    real step;
    bit rest;
    @(kick);
    step = StepPs;
    forever begin
      fork : pause
        #(step);
        @(kick);
      join_any
      disable pause;
      catch_up($realtime);
      at_rest(rest);
      if (moving != '0) begin
        step = StepPs;
      end else if (rest) begin
        settle_now();
        @(kick);
        step = StepPs;
      end else begin
        step = 2.0 * step;
      end
    end
  end
endmodule
