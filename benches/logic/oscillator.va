// Banded oscillator for the logic bench

`include "disciplines.vams"
`include "constants.vams"

module banded_oscillator(vctrl, vmid, vihalf, en, band4, band3, band2, band1, band0, out, freq);
  input vctrl, vmid, vihalf, en, band4, band3, band2, band1, band0;
  output out, freq;
  electrical vctrl, vmid, vihalf, en, band4, band3, band2, band1, band0, out, freq;

  parameter real f0 = 2.5e9 from (0:inf);
  parameter real kappa = 1.2 from (0:inf);
  parameter real alpha = 0.8 from (0:inf);
  parameter real window = 0.13 from (0:inf);
  parameter real threshold = 0.35;

  real band, gain, control, current, frequency;

  analog begin
    // read the band and the gain trim as logic levels
    band = 16 * (V(band4) > threshold) + 8 * (V(band3) > threshold) + 4 * (V(band2) > threshold)
         + 2 * (V(band1) > threshold) + (V(band0) > threshold);
    gain = (V(vihalf) > threshold) ? kappa / 2 : kappa;

    // The V-I converter is only specified over vmid +-window, so the ring
    // gets no more pull than that whatever the pump does.
    control = V(vctrl) - V(vmid);
    if (control > window)
      control = window;
    if (control < -window)
      control = -window;
    current = (8 + band) / 8 * (1 + gain * control);
    frequency = (V(en) > threshold) ? f0 * pow(current, alpha) : 0;

    // integrate the phase; the sine crosses zero twice a cycle
    V(out) <+ sin(2 * `M_PI * idt(frequency, 0));
    V(freq) <+ frequency * 1e-9;
  end
endmodule
