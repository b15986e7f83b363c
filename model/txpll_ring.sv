`timescale 1ps/1fs
// Ring oscillator as a phase integrator that emits ck4 (ring / 4)
module txpll_ring (
  input  logic [5:0] band,
  input  real        f_scale,
  input  int         segment,
  input  real        segment_time,
  input  real        segment_vint,
  input  real        segment_rate,
  input  real        segment_final,
  input  real        segment_tau,
  input  real        segment_vprop,
  input  real        segment_vprop_final,
  output logic       ck4
);
  localparam real VMID = 0.325;
  localparam real LONGEST_WAIT = 2e-9;

  real vdd, p0, p1, p2, a1, a2, a3, kvp_ratio, vprop_ref, tau_prop, startup;
  real phase, phase_time, target;
  int pending;
  bit ready = 1'b0;
  bit started;

  // inputs held for the stretch since the last change
  logic [5:0] held_band;
  real held_scale, held_time, held_vint, held_rate, held_final, held_tau, held_vprop, held_vprop_final;

  function automatic real frequency(real time_s);
    real span, vint, vprop, offset, f;
    span = time_s - held_time;
    vint = held_tau > 0.0 ? held_final + (held_vint - held_final) * $exp(-span / held_tau) : held_vint + held_rate * span;
    vprop = held_vprop_final + (held_vprop - held_vprop_final) * $exp(-span / tau_prop);
    vint = vint < 0.0 ? 0.0 : vint > vdd ? vdd : vint;
    vprop = vprop < 0.0 ? 0.0 : vprop > vdd ? vdd : vprop;
    offset = vint - VMID;
    // Kvp follows the band but not vint, so it is taken from Kvi at the middle of the window.
    f = (1.0 + a1 * offset + a2 * offset * offset + a3 * offset * offset * offset + kvp_ratio * a1 * (vprop - vprop_ref)) / (p0 + (p1 + p2 * real'(held_band)) * real'(held_band));
    f = f * held_scale * (started ? 1.0 : 1.0 - $exp(-time_s / startup));
    return f > 0.0 ? f : 0.0;
  endfunction

  // Ring cycles from first to last, by composite Simpson over four pieces. A stretch lasts at most
  // 2 ns, which is short against Rp Cp and every other time constant of the inputs.
  function automatic real cycles(real first, real last);
    real step, sum;
    step = (last - first) / 4.0;
    sum = frequency(first) + frequency(last);
    sum = sum + 4.0 * (frequency(first + step) + frequency(first + 3.0 * step)) + 2.0 * frequency(first + 2.0 * step);
    return sum * step / 3.0;
  endfunction

  task automatic catch_up();
    real now = $realtime / 1e12;
    if (now > phase_time) phase = phase + cycles(phase_time, now);
    phase_time = now;
  endtask

  task automatic hold_inputs();
    held_band = band;
    held_scale = f_scale;
    held_time = segment_time;
    held_vint = segment_vint;
    held_rate = segment_rate;
    held_final = segment_final;
    held_tau = segment_tau;
    held_vprop = segment_vprop;
    held_vprop_final = segment_vprop_final;
  endtask

  // Each new schedule makes the earlier wake-ups stale; they check the count and do nothing.
  task automatic schedule();
    real now, wait_s, f, miss;
    int ticket;
    now = phase_time;
    f = frequency(now);
    wait_s = f > 0.0 ? (target - phase) / f : LONGEST_WAIT;
    for (int i = 0; i < 6 && wait_s < LONGEST_WAIT; i++) begin
      miss = target - phase - cycles(now, now + wait_s);
      f = frequency(now + wait_s);
      if (f <= 0.0) break;
      wait_s = wait_s + miss / f;
      if (wait_s < 0.0) wait_s = 0.0;
    end
    if (wait_s > LONGEST_WAIT) wait_s = LONGEST_WAIT;
    pending = pending + 1;
    ticket = pending;
    fork
      begin
        #(wait_s * 1e12);
        if (ticket == pending) wake();
      end
    join_none
  endtask

  // The wake-up time is rounded to 1 fs, so the phase may fall just short of the edge.
  task automatic wake();
    catch_up();
    if (phase > target - 1e-5) begin
      ck4 = !ck4;
      target = target + 2.0;
    end
    schedule();
  endtask

  initial begin
    vdd = txpll_params::value("vdd");
    p0 = txpll_params::value("ring_p0");
    p1 = txpll_params::value("ring_p1");
    p2 = txpll_params::value("ring_p2");
    a1 = txpll_params::value("ring_a1");
    a2 = txpll_params::value("ring_a2");
    // A cubic term bends the curve away from the parabola that three preset taps can see. Only the
    // logic bench's window-end cases set it.
    a3 = txpll_params::optional_value("ring_a3", 0.0);
    kvp_ratio = txpll_params::value("kvp_ratio");
    vprop_ref = txpll_params::value("vprop_ref");
    tau_prop = txpll_params::value("rp") * txpll_params::value("cp");
    startup = txpll_params::value("ring_startup_s");
    if (p0 <= 0.0 || startup <= 0.0) $fatal(1, "ring_p0 and ring_startup_s must be positive");
    // runs that begin settled start with the bias up
    started = txpll_params::start_value("ring_started", 0.0) != 0.0;
    phase = txpll_params::start_value("ring_phase", 0.0);
    phase_time = 0.0;
    target = 2.0;
    pending = 0;
    ck4 = 1'b0;
    ready = 1'b1;
    hold_inputs();
    schedule();
  end

  always @(segment or band or f_scale) begin
    if (ready) begin
      assert (!$isunknown(band)) else $error("band unknown while the ring runs");
      catch_up();
      hold_inputs();
      schedule();
    end
  end
endmodule
