`timescale 1ps/1fs
// Loop filter: Ci on vint, Rp to vprop_ref with Cp on vprop, preset switch to the ladder taps
module txpll_lpf (
  input  real        i_int,
  input  real        i_prop,
  input  int         changes,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  output real        vint,
  output real        vprop,
  output int         segment,
  output real        segment_time,
  output real        segment_vint,
  output real        segment_rate,
  output real        segment_final,
  output real        segment_tau,
  output real        segment_vprop,
  output real        segment_vprop_final
);
  real vdd, ci, rp, cp, vprop_ref, preset_tau;
  real taps[3];
  real now;
  bit ready = 1'b0;

  // Each segment holds the inputs constant, so both nodes follow closed forms until the next change:
  // vint ramps (or relaxes to the tap with preset_tau while the preset is on) and vprop relaxes to
  // vprop_ref + Rp i_prop with Rp Cp.
  // The pumps run out of headroom at the rails, so both nodes stop there.
  function automatic real vint_at(real time_s);
    real span = time_s - segment_time;
    real v = segment_tau > 0.0 ? segment_final + (segment_vint - segment_final) * $exp(-span / segment_tau)
                               : segment_vint + segment_rate * span;
    return v < 0.0 ? 0.0 : v > vdd ? vdd : v;
  endfunction

  function automatic real vprop_at(real time_s);
    real v = segment_vprop_final + (segment_vprop - segment_vprop_final) * $exp(-(time_s - segment_time) / (rp * cp));
    return v < 0.0 ? 0.0 : v > vdd ? vdd : v;
  endfunction

  task automatic check_rails();
    assert (vint >= 0.0 && vint <= vdd) else $error("vint %f V outside the rails at %t", vint, $realtime);
    assert (vprop >= 0.0 && vprop <= vdd) else $error("vprop %f V outside the rails at %t", vprop, $realtime);
  endtask

  task automatic start_segment();
    if (!ready) return;
    now = $realtime / 1e12;
    vint = vint_at(now);
    vprop = vprop_at(now);
    check_rails();
    segment_time = now;
    segment_vint = vint;
    segment_vprop = vprop;
    segment_vprop_final = vprop_ref + rp * i_prop;
    if (preset_en) begin
      assert (!$isunknown(preset_sel)) else $error("preset_sel unknown while the preset is on");
      segment_tau = preset_tau;
      // code 11 selects the 0.40 V tap, as 10 does
      segment_final = taps[preset_sel[1] ? 2 : preset_sel[0] ? 1 : 0] + i_int * preset_tau / ci;
      segment_rate = 0.0;
    end else begin
      segment_tau = 0.0;
      segment_final = 0.0;
      segment_rate = i_int / ci;
    end
    segment = segment + 1;
  endtask

  initial begin
    vdd = txpll_params::value("vdd");
    ci = txpll_params::value("ci");
    rp = txpll_params::value("rp");
    cp = txpll_params::value("cp");
    vprop_ref = txpll_params::value("vprop_ref");
    preset_tau = txpll_params::value("preset_tau");
    taps[0] = txpll_params::value("preset_low");
    taps[1] = txpll_params::value("preset_mid");
    taps[2] = txpll_params::value("preset_high");
    if (ci <= 0.0 || rp <= 0.0 || cp <= 0.0 || preset_tau <= 0.0) $fatal(1, "filter values must be positive");
    segment = 0;
    segment_time = 0.0;
    segment_vint = txpll_params::start_value("vint_start", 0.0);
    segment_vprop = txpll_params::start_value("vprop_start", vprop_ref);
    segment_vprop_final = vprop_ref;
    segment_tau = 0.0;
    segment_rate = 0.0;
    segment_final = 0.0;
    vint = segment_vint;
    vprop = segment_vprop;
    ready = 1'b1;
    start_segment();
  end

  always @(changes or preset_en or preset_sel) start_segment();

  // outputs between changes
  initial forever begin
    #1000;
    if (!ready) continue;
    now = $realtime / 1e12;
    vint = vint_at(now);
    vprop = vprop_at(now);
    check_rails();
  end
endmodule
