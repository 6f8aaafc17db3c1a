* gm/ID table check of the other columns: one {{ model }} finger, W={{ w }} L={{ l }}, {{ corner }} at {{ temp }} C
{#- Capacitances come from AC terminal currents and gds from a finite difference, not from the
    operating-point parameters that the sweep reads, so a wrong sum or sign in the sweep shows. #}
.lib "{{ library }}" {{ corner }}
.temp {{ temp }}
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

XM1 dd g s b sky130_fd_pr__{{ model }} W={{ w }} L={{ l }} m=1 mult=1
VSENSE dsup dd 0
VD dsup 0 {{ sign * vds }}
VG g 0 {{ sign * vgs }} ac 0
VS s 0 0
VB b 0 {{ -sign * vsb }}
HSENSE out 0 VSENSE 1

.control
set sqrnoise

* Operating point
op
let gm = @m.xm1.msky130_fd_pr__{{ model }}[gm]
let vt = abs(@m.xm1.msky130_fd_pr__{{ model }}[vth])
print gm vt > columns.txt

* Output conductance by a central difference of {{ 2 * step }} V
alter VD dc = {{ sign * (vds + step) }}
op
let id_up = {{ -sign }} * i(VD)
print id_up >> columns.txt
alter VD dc = {{ sign * (vds - step) }}
op
let id_down = {{ -sign }} * i(VD)
print id_down >> columns.txt
alter VD dc = {{ sign * vds }}

* Capacitances at {{ frequency }} Hz, one terminal driven at a time
alter @VG[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let cgg = -imag(i(VG)) / (2 * pi * {{ frequency }})
print cgg >> columns.txt
alter @VG[acmag] = 0
alter @VS[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let cgs = imag(i(VG)) / (2 * pi * {{ frequency }})
print cgs >> columns.txt
alter @VS[acmag] = 0
alter @VD[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let cgd = imag(i(VG)) / (2 * pi * {{ frequency }})
let cdd = -imag(i(VD)) / (2 * pi * {{ frequency }})
print cgd cdd >> columns.txt
alter @VD[acmag] = 0

* Total drain noise at 1 Hz, 10 MHz and 100 MHz
alter @VG[acmag] = 1
noise v(out) VG dec 1 1 1e8
setplot previous
let noise_1hz = onoise_spectrum[0]
let noise_10mhz = onoise_spectrum[7]
let noise_100mhz = onoise_spectrum[8]
print noise_1hz noise_10mhz noise_100mhz >> columns.txt
.endc

.end
