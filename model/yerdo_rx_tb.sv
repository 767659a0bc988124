//------------------------------------------------------------------------------
// yerdo_rx_tb.sv  PRBS records of the receiver model
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module yerdo_rx_tb;

  localparam real VDD     = 1.2;          // record levels only
  localparam real UI_PS   = 1000.0;
  localparam real EDGE_PS = 125.0;        // 0-100 % ramp, as the bench source
  localparam real START_PS = 2000.0;      // level 0.5 until here
  localparam real CLK_EDGE_PS = 40.0;

  logic tick = 1'b0;
  logic clk  = 1'b0;
  logic noise_on = 1'b0;
  real  iin = 0.0;
  real  vd, vdec;
  logic dout;

  yerdo_rx rx (.tick(tick), .clk(clk), .iin(iin), .noise_on(noise_on),
               .vd(vd), .vdec(vdec), .dout(dout));

  // parameters, written by the model bench
  `include "yerdo_rx_params.svh"

  //----------------------------------------------------------------------------
  // Bit sources
  //----------------------------------------------------------------------------
  // PRBS7 as in the benches: x^7 + x^6 + 1 from all ones, output s7.
  // PRBS15: x^15 + x^14 + 1 from all ones, output s15.
  logic [6:0]  s7  = 7'h7f;
  logic [14:0] s15 = 15'h7fff;

  function automatic logic next7();
    next7 = s7[6];
    s7 = {s7[5:0], s7[6] ^ s7[5]};
  endfunction

  function automatic logic next15();
    next15 = s15[14];
    s15 = {s15[13:0], s15[14] ^ s15[13]};
  endfunction

  //----------------------------------------------------------------------------
  // Run
  //----------------------------------------------------------------------------
  string mode, out;
  real ipp_ua, tclk_ps, freq_hz, t, level, level_from, frac, vclk, phase_ps;
  integer bits, seed, with_noise, fd, steps, n, k, k_seen, bit_now, per_ui, j;
  real row[0:1023];

  // Records: eye is PRBS7 as the prbs bench drives it, noiseless, every step
  // in ngspice's wrdata layout. phase is PRBS15 with noise, a line a UI: the
  // bit sent, then the comparator input at every step of that UI in mV.
  // wave is a sine of +freq_hz, or noise alone, for the model's own tests.
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
    if (!$value$plusargs("out=%s", out))   $fatal(1, "no +out");
    if (!$value$plusargs("ipp_ua=%f", ipp_ua)) ipp_ua = 10.0;
    if (!$value$plusargs("tclk_ps=%f", tclk_ps)) tclk_ps = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (mode == "eye") begin
      if (!$value$plusargs("bits=%d", bits)) bits = 134;
    end else if (mode == "phase") begin
      if (!$value$plusargs("bits=%d", bits)) bits = 32767;
    end else if (mode == "wave") begin
      if (!$value$plusargs("bits=%d", bits)) bits = 1000;
      if (!$value$plusargs("freq_hz=%f", freq_hz)) freq_hz = 0.0;
      if (!$value$plusargs("noise=%d", with_noise)) with_noise = 0;
    end else
      $fatal(1, "unknown +mode=%s", mode);

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    per_ui = UI_PS / rx.DT_PS;                // rounds
    noise_on = mode == "phase" || (mode == "wave" && with_noise != 0);
    steps = (START_PS + bits * UI_PS) / rx.DT_PS;

    if (mode == "eye")
      $fdisplay(fd, " time v(clk) v(dout) v(xdut.op) v(xdut.on)");
    else if (mode == "wave")
      $fdisplay(fd, " time v(vd)");
    else
      $fdisplay(fd, "# yerdo_rx phase record ui_ps=%0.0f phases=%0d ipp_ua=%g seed=%0d dt_ps=%g",
                UI_PS, per_ui, ipp_ua, seed, rx.DT_PS);

    level = 0.5;
    level_from = 0.5;
    k_seen = -1;
    bit_now = 0;
    for (n = 0; n <= steps; n = n + 1) begin
      t = n * rx.DT_PS;

      // light: bit k from START + k UI, linear edges
      if (mode == "wave")
        level = 0.5 + (freq_hz > 0.0 ? 0.5 * $sin(2.0 * 3.14159265358979 * freq_hz * t * 1.0e-12) : 0.0);
      else if (t >= START_PS) begin
        k = $floor((t - START_PS) / UI_PS + 1.0e-9);
        if (k != k_seen) begin
          level_from = level;
          bit_now = mode == "eye" ? next7() : next15();
          k_seen = k;
        end
        if (level != bit_now) begin
          frac  = (t - START_PS - k * UI_PS) / EDGE_PS;
          level = frac >= 1.0 ? bit_now : level_from + (bit_now - level_from) * frac;
        end
      end
      iin = ipp_ua * 1.0e-6 * (level - 0.5);

      // clock: pulse(0 VDD tclk 40p 40p 460p 1n) as the bench's
      // The phase record reads every step, so it runs with no clock.
      phase_ps = t - tclk_ps;
      if (phase_ps < 0.0 || mode != "eye")
        vclk = 0.0;
      else begin
        phase_ps = phase_ps - UI_PS * $floor(phase_ps / UI_PS);
        if (phase_ps < CLK_EDGE_PS)
          vclk = VDD * phase_ps / CLK_EDGE_PS;
        else if (phase_ps < 500.0)
          vclk = VDD;
        else if (phase_ps < 500.0 + CLK_EDGE_PS)
          vclk = VDD * (1.0 - (phase_ps - 500.0) / CLK_EDGE_PS);
        else
          vclk = 0.0;
      end
      clk = vclk >= 0.5 * VDD;

      tick = 1'b1;
      #(rx.DT_PS / 2.0);
      tick = 1'b0;

      // records
      if (mode == "wave")
        $fdisplay(fd, " %.9e %.9e", t * 1.0e-12, vd);
      else if (mode == "eye")
        $fdisplay(fd, " %e %e %e %e %e", t * 1.0e-12, vclk,
                  dout === 1'b1 ? VDD : 0.0, 0.6 + vd / 2.0, 0.6 - vd / 2.0);
      else if (t >= START_PS) begin
        j = n - START_PS / rx.DT_PS;
        row[j % per_ui] = vdec * 1.0e3;
        if (j % per_ui == per_ui - 1) write_phase_line(bit_now);
      end
      #(rx.DT_PS / 2.0);
    end
    $fclose(fd);
    $finish;
  end

  task automatic write_phase_line(input integer bit_sent);
    integer i;
    $fwrite(fd, "%0d", bit_sent);
    for (i = 0; i < per_ui; i = i + 1)
      $fwrite(fd, " %.4f", row[i]);
    $fwrite(fd, "\n");
  endtask

endmodule
