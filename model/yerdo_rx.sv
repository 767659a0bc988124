//------------------------------------------------------------------------------
// yerdo_rx.sv  Real-number model of the receiver
//------------------------------------------------------------------------------
// Each rising edge of tick evaluates one fixed step of DT_PS. Equation
// numbers are those of the appendix to chapter 3 of the thesis "Enhancing
// Performance of Analog Mixed Signal Circuits using Integrated
// Silicon-Photonics". Every continuous block is discretised by the bilinear
// transform, so its poles and Q hold at both step sizes in use (5 and 25 ps).

`timescale 1ps/1fs

module yerdo_rx #(
  // chain
  parameter real DT_PS     = 25.0,      // fixed step
  parameter real ZT0_OHM   = 16.0e3,    // mid-band transimpedance to the comparator input
  parameter real F0_HZ     = 1.2e9,     // TIA natural frequency, w0 of (A.2)
  parameter real QT        = 0.7,       // TIA quality factor, Q of (A.2)
  parameter real FP1_HZ    = 2.0e9,     // post-amplifier poles
  parameter real FP2_HZ    = 4.0e9,
  parameter real FU_HZ     = 300.0e3,   // offset loop: integrator's unity-gain frequency
  parameter real FX_HZ     = 500.0e3,   //   and its filter's pole

  // input-referred noise density of (A.6): NA + NB f^2 + NC f^4
  parameter real NA        = 1.0e-23,   // A^2/Hz
  parameter real NB        = 0.0,       // A^2/Hz^3
  parameter real NC        = 0.0,       // A^2/Hz^5
  parameter integer SEED   = 1,

  // supply tone referred to the input
  parameter real ITONE_PP  = 0.0,       // A
  parameter real FTONE_HZ  = 100.0e6,

  // offsets
  parameter real VRES      = 0.0,       // residual after the loop at the comparator input, V
  parameter real VOS_COMP  = 0.0,       // comparator threshold, V

  // comparator
  parameter real VN_COMP   = 0.0,       // input noise density, V/rtHz
  parameter real TAP0_PS   = 20.0,      // aperture after the clock's mid crossing
  parameter real TAP1_PS   = 120.0,
  parameter real TCQ_PS    = 450.0,     // clock to output

  // kickback: the pins dip towards zero by KICK times their value at the
  // clock edge, a triangle from KICK_T0_PS through KICK_PK_PS to KICK_T1_PS
  parameter real KICK      = 0.0,
  parameter real KICK_T0_PS = 20.0,
  parameter real KICK_PK_PS = 80.0,
  parameter real KICK_T1_PS = 150.0
) (
  input  logic tick,
  input  logic clk,
  input  real  iin,         // differential photocurrent, A
  input  logic noise_on,
  output real  vd,          // v(op) - v(on) at the comparator's pins, V
  output real  vdec,        // comparator input over the aperture, less its threshold, V
  output logic dout
);

  localparam real    PI  = 3.14159265358979;
  localparam real    DT  = DT_PS * 1.0e-12;
  localparam integer NAP = (TAP1_PS - TAP0_PS) / DT_PS;  // rounds

  //----------------------------------------------------------------------------
  // Coefficients
  //----------------------------------------------------------------------------
  real k_tia, w0, a_q, b_w, d0, d1, d2;
  real c1, c2, h_u, h_x, g_x;
  real n_alpha, n_beta, n_gamma, w_sigma, c_sigma;
  real rot_c, rot_s;

  initial begin
    // TIA, (A.1): Zt(s) ~ 1 / (1 + s/(Q w0) + s^2/w0^2), prewarped at w0
    w0    = 2.0 * PI * F0_HZ;
    k_tia = w0 / $tan(w0 * DT / 2.0);
    a_q   = k_tia / (QT * w0);
    b_w   = (k_tia / w0) * (k_tia / w0);
    d0    = 1.0 + a_q + b_w;
    d1    = 2.0 - 2.0 * b_w;
    d2    = 1.0 - a_q + b_w;

    // post-amplifier poles, 1 / (1 + s/wp)
    c1 = (2.0 / DT) / (2.0 * PI * FP1_HZ);
    c2 = (2.0 / DT) / (2.0 * PI * FP2_HZ);

    // offset loop, trapezoidal
    h_u = PI * FU_HZ * DT;
    h_x = PI * FX_HZ * DT;
    g_x = h_x / (1.0 + h_x);

    // noise shaping of (A.6)
    // NA + NB f^2 + NC f^4 = |alpha + j beta f - gamma f^2|^2 when
    // beta^2 = NB + 2 sqrt(NA NC). The f and f^2 terms are central
    // differences of one white source, so all three share one step of delay.
    n_alpha = $sqrt(NA);
    n_gamma = $sqrt(NC);
    n_beta  = $sqrt(NB + 2.0 * n_alpha * n_gamma);
    w_sigma = $sqrt(1.0 / (2.0 * DT));           // unit one-sided density
    c_sigma = VN_COMP * $sqrt(1.0 / (2.0 * DT));

    // tone as a rotating phasor
    rot_c = $cos(2.0 * PI * FTONE_HZ * DT);
    rot_s = $sin(2.0 * PI * FTONE_HZ * DT);
  end

  //----------------------------------------------------------------------------
  // White sources
  //----------------------------------------------------------------------------
  // Uniform samples of unit variance. The chain's bandwidth is far below
  // 1/DT, so what reaches the comparator is Gaussian by summation.
  integer seed_rx  = SEED;
  integer seed_cmp = SEED + 7919;

  localparam real UNIT = 1.7320508075688772 / 2147483648.0;  // sqrt(3) / 2^31

  //----------------------------------------------------------------------------
  // Step
  //----------------------------------------------------------------------------
  real w1 = 0.0, w2 = 0.0;               // white source history
  real x1 = 0.0, x2 = 0.0;               // TIA input history
  real t1 = 0.0, t2 = 0.0;               // TIA output history
  real p1 = 0.0, p2 = 0.0;               // post-amplifier outputs
  real m = 0.0, y = 0.0, v_last = 0.0;   // loop integrator and filter
  real tone_re = 0.0, tone_im = -1.0;    // tone_re is the sine
  real ap[0:63];                         // aperture window
  real ap_sum = 0.0;
  integer ap_i = 0;
  real w, i_n, i_total, tia, p1_next, p2_next, u, tone_next, vc, cn;
  real y_part, m_part, v_amp, kick_ref, kick_age, kick_shape;
  integer j;

  initial begin
    for (j = 0; j < 64; j = j + 1) ap[j] = 0.0;
    kick_ref = 0.0;
    kick_age = 1.0e9;
    vd   = 0.0;
    vdec = -VOS_COMP;
  end

  always @(posedge tick) begin
    // input-referred noise, (A.6)
    if (noise_on) begin
      w   = w_sigma * UNIT * $random(seed_rx);
      i_n = n_alpha * w1
          + n_beta  / (2.0 * PI) * (w - w2) / (2.0 * DT)
          + n_gamma / (4.0 * PI * PI) * (w - 2.0 * w1 + w2) / (DT * DT);
      w2 = w1;
      w1 = w;
    end else
      i_n = 0.0;

    // supply tone
    i_total   = iin + i_n + 0.5 * ITONE_PP * tone_re;
    tone_next = rot_c * tone_re - rot_s * tone_im;
    tone_im   = rot_s * tone_re + rot_c * tone_im;
    tone_re   = tone_next;

    // TIA, (A.1)
    tia = (i_total + 2.0 * x1 + x2 - d1 * t1 - d2 * t2) / d0;

    // post-amplifier
    p1_next = (tia + t1 - (1.0 - c1) * p1) / (1.0 + c1);
    p2_next = (p1_next + p1 - (1.0 - c2) * p2) / (1.0 + c2);
    x2 = x1;  x1 = i_total;
    t2 = t1;  t1 = tia;
    p1 = p1_next;
    p2 = p2_next;

    // offset loop: v = u - m, y' = w_x (v - y), m' = w_u y
    // The step is implicit. y and m are affine in the new v, so v is solved
    // first.
    u      = ZT0_OHM * p2;
    y_part = (y * (1.0 - h_x) + h_x * v_last) / (1.0 + h_x);
    m_part = m + h_u * y + h_u * y_part;
    v_last = (u - m_part) / (1.0 + h_u * g_x);
    y      = y_part + g_x * v_last;
    m      = m_part + h_u * g_x * v_last;
    v_amp  = v_last + VRES;

    // kickback on the pins
    // It is the comparator's reaction to its input, so the pins show it but
    // the decision below is taken on the input before it.
    kick_age = kick_age + DT_PS;
    if (kick_age <= KICK_T0_PS || kick_age >= KICK_T1_PS)
      kick_shape = 0.0;
    else if (kick_age < KICK_PK_PS)
      kick_shape = (kick_age - KICK_T0_PS) / (KICK_PK_PS - KICK_T0_PS);
    else
      kick_shape = (KICK_T1_PS - kick_age) / (KICK_T1_PS - KICK_PK_PS);
    vd = v_amp - KICK * kick_shape * kick_ref;

    // comparator input: own noise, aperture average
    cn = noise_on ? c_sigma * UNIT * $random(seed_cmp) : 0.0;
    vc = v_amp + cn;
    ap_sum   = ap_sum + vc - ap[ap_i];
    ap[ap_i] = vc;
    ap_i     = (ap_i + 1) % NAP;
    vdec     = ap_sum / NAP - VOS_COMP;
  end

  //----------------------------------------------------------------------------
  // Comparator
  //----------------------------------------------------------------------------
  // The decision is the sign of vdec at the aperture's end; q follows
  // TCQ_PS after the clock edge.
  logic decision;

  always @(posedge clk) begin
    kick_ref = v_amp;
    kick_age = 0.0;
    #(TAP1_PS) decision = vdec > 0.0;
    #(TCQ_PS > TAP1_PS ? TCQ_PS - TAP1_PS : 0.0) dout = decision;
  end

endmodule
