* NOISE IN THE FIXTURE
.include benches/source_290k.ctl
destroy all
noise v(p2) vgen1 lin 1 2.15e9 2.15e9
setplot noise1
wrdata noise_fixture.txt inoise_spectrum
setplot const
destroy all

* NOISE AT THE RFIN PAD
* Lg is shorted, so the source sits at the pad. Five source impedances at 2.15 GHz,
* 25 to 100 ohm in series with 54 to 162 ohm of reactance, span the noise optimum.
let lg_henry = @l.xlg.l1[inductance]
let lg_ohm = @r.xlg.r1[resistance]
alter @l.xlg.l1[inductance] = 1e-15
alter @r.xlg.r1[resistance] = 1e-6
compose source_r values 50 25 100 50 50
compose source_l values 8e-9 8e-9 8e-9 4e-9 12e-9
let point = 0
while point < 5
  let r_now = source_r[point]
  let l_now = source_l[point]
  alter @rs1[resistance] = r_now
  alter @lsrc[inductance] = l_now
  noise v(p2) vgen1 lin 1 2.15e9 2.15e9
  setplot noise1
  let pad_noise = inoise_spectrum
  echo "pad_point $&point $&r_now $&l_now $&pad_noise"
  setplot const
  destroy all
  let point = point + 1
end
alter @rs1[resistance] = 50
alter @lsrc[inductance] = 1p
alter @l.xlg.l1[inductance] = lg_henry
alter @r.xlg.r1[resistance] = lg_ohm
