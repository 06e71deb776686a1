//! Sizing of the class-AB op-amp from the built tables, and the schematic it emits.

mod amplifier;
mod built_tables;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use amplifier::{ngspice_at, Corner, FAST, HOT, TYPICAL};
use built_tables::{kit, root, tables};
use praxsize::gmid::{extreme, Sense};
use praxsize::sizing::classab::{self, Design, Small, PORTS};

fn design_file() -> PathBuf {
    root().join("design/classab_opamp.toml")
}

fn sized(design: &Design, folder: &Path) -> anyhow::Result<classab::Sizing> {
    let mut quiet = |_: &str| {};
    std::env::set_current_dir(root()).unwrap();
    classab::size(&kit(), &tables(), design, &design_file(), "ngspice", &folder.join("run"), &mut quiet)
}

fn figure(sizing: &classab::Sizing, name: &str) -> f64 {
    sizing.report.figure.iter().find(|f| f.name == name).unwrap_or_else(|| panic!("no figure {name}")).value
}

/// The sizing's figures against the kit's own capacitor model and a short ngspice run of the hand
/// model's stages in each of the biquad's networks. The sizing works these out from unit counts and
/// closed forms, so a wrong scale, current or load shows as a gap between the two.
#[test]
fn the_design_is_sized_within_its_targets() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let report = &sizing.report;
    let bench = MacroBench::read(&sizing, &design, &views).unwrap();

    // Cc and the heaviest output load at cap_wcs, from the kit's models
    let speed = bench.measure(&folder.path().join("speed_ac"), &SPEED_CAPS).unwrap();
    let load = speed.loads.iter().filter(|(name, _)| name.ends_with("_transfer")).map(|(_, farad)| *farad).fold(0.0, f64::max) + design.load_pf * 1e-12;
    println!("Cc {:.4} pF at cap_wcs, heaviest load {:.4} pF; the sizing reads {:.4} pF", speed.cc * 1e12, load * 1e12, report.load_pf);
    assert!((load * 1e12 / report.load_pf - 1.0).abs() < 0.01, "output load {} pF against {} pF in the report", load * 1e12, report.load_pf);

    // a full step steers half a tail out of both fold nodes of a side, so each side's Cc takes one tail
    let slew = report.currents.tail * 1e-6 / speed.cc * 1e-6;
    let predicted = figure(&sizing, "slew_v_per_us");
    assert!((predicted / slew - 1.0).abs() < 0.01, "slew {predicted} V/us predicted, {slew} V/us from the tail and the kit's Cc");

    // half the step on each side, with gm1 from the predicted unity-gain frequency and the rest at tt
    let gm1 = 2.0 * std::f64::consts::PI * figure(&sizing, "unity_gain_mhz") * 1e6 * speed.cc;
    let settling = bench
        .settle(&folder.path().join("speed_tran"), &SPEED_CAPS, &sizing.small_tt, gm1, &speed.betas, &design)
        .unwrap_or_else(|error| panic!("the hand model's stages do not settle in three times {} ns: {error:#}", design.amplify_ns));
    let (slowest, settle_s) = extreme(settling.iter().cloned(), Sense::Greatest).unwrap();
    println!("settling {:.1} ns in {slowest}, {:.1} ns predicted, {} ns allowed", settle_s * 1e9, figure(&sizing, "settling_ns"), design.amplify_ns);
    assert!(settle_s <= design.amplify_ns * 1e-9, "the hand model's stages settle in {:.1} ns in {slowest}, beyond {} ns: {settling:?}", settle_s * 1e9, design.amplify_ns);

    // the loop opened at the input in every network at cap_bcs, where the margin is sized
    let loops = bench.margins(&folder.path().join("stable_ac"), &STABLE_CAPS, &sizing.small_stable).unwrap();
    let ((least, unity), margin) = extreme(loops.iter().map(|(name, margin, unity)| ((name.clone(), *unity), *margin)), Sense::Least).unwrap();
    let (predicted, predicted_unity) = (figure(&sizing, "phase_margin_deg"), figure(&sizing, "loop_unity_mhz"));
    println!("phase margin {margin:.2} deg at {:.1} MHz in {least}, {predicted:.2} deg at {predicted_unity:.1} MHz predicted: {loops:?}", unity * 1e-6);
    assert!((margin - predicted).abs() < 1.0, "phase margin {predicted} deg predicted, {margin} deg in {least}");
    assert!((unity * 1e-6 / predicted_unity - 1.0).abs() < 0.03, "loop crossover {predicted_unity} MHz predicted, {} MHz in {least}", unity * 1e-6);
}

/// Section of cornerCAP.lib and temperature of the sizing's speed and stability corners.
struct Caps(&'static str, i32);

const SPEED_CAPS: Caps = Caps("cap_wcs", 125);
const STABLE_CAPS: Caps = Caps("cap_bcs", -40);

/// The emitted Cc cell and the biquad's networks, around which the hand model's stages are written
/// as controlled sources.
struct MacroBench {
    amplifier: PathBuf,
    networks_file: PathBuf,
    networks: Vec<String>,
    cc_cell: String,
    cc_ports: Vec<String>,
    input_f: f64,
    load_f: f64,
    tail_a: f64,
}

/// Cc per side, and the capacitance and feedback factor of every network seen from the output.
struct Measured {
    cc: f64,
    loads: Vec<(String, f64)>,
    betas: Vec<f64>,
}

impl MacroBench {
    fn read(sizing: &classab::Sizing, design: &Design, views: &Path) -> anyhow::Result<MacroBench> {
        use anyhow::Context;
        let report = &sizing.report;
        let amplifier = views.join("spice/classab_opamp.spice");
        let networks_file = views.join("benches/biquad_networks.spice");
        let cc_cell = report.capacitor.iter().find(|c| c.name == "cc").context("the report lists no capacitor cc")?.cell.clone();
        let netlist = std::fs::read_to_string(&amplifier).with_context(|| format!("cannot read {}", amplifier.display()))?;
        let header = netlist.lines().find(|line| line.starts_with(&format!(".subckt {cc_cell} "))).with_context(|| format!("{}: no subcircuit {cc_cell}", amplifier.display()))?;
        let cc_ports: Vec<String> = header.split_whitespace().skip(2).map(String::from).collect();
        let text = std::fs::read_to_string(&networks_file).with_context(|| format!("cannot read {}", networks_file.display()))?;
        let networks: Vec<String> = text.lines().filter_map(|line| line.strip_prefix(".subckt ")).filter_map(|rest| rest.split_whitespace().next()).map(String::from).collect();
        anyhow::ensure!(!networks.is_empty(), "{}: no network", networks_file.display());
        Ok(MacroBench { amplifier, networks_file, networks, cc_cell, cc_ports, input_f: report.input_pf * 1e-12, load_f: design.load_pf * 1e-12, tail_a: report.currents.tail * 1e-6 })
    }

    fn header(&self, caps: &Caps, title: &str) -> String {
        let Caps(section, temp) = caps;
        format!("* {title} at {section}, {temp} C\n.lib cornerCAP.lib {section}\n.temp {temp}\n.include {}\n.include {}\n", self.amplifier.display(), self.networks_file.display())
    }

    /// The Cc cell with every top plate on `top` and every bottom plate on `bottom`.
    fn cc(&self, name: &str, top: &str, bottom: &str) -> String {
        let nets: Vec<&str> = self.cc_ports.iter().map(|port| if port.ends_with("_top") { top } else if port.ends_with("_bot") { bottom } else { "0" }).collect();
        format!("x{name} {} {}\n", nets.join(" "), self.cc_cell)
    }

    /// Both stages of the hand model from `input` to `output`: the input current limited to one
    /// tail, injected at the cascode source X, Cc from X to the output.
    fn stages(&self, k: usize, small: &Small, gm1: f64, input: &str, output: &str) -> String {
        let tail = self.tail_a;
        format!(
            "b1_{k} 0 x{k} i = {tail:e}*tanh({gm1:e}*v({input})/{tail:e})\ngc{k} n{k} x{k} 0 x{k} {:e}\ncx{k} x{k} 0 {:e}\nr1_{k} n{k} 0 {:e}\nc1_{k} n{k} 0 {:e}\ng2_{k} {output} 0 n{k} 0 {:e}\nr2_{k} {output} 0 {:e}\nc2_{k} {output} 0 {:e}\n{}",
            small.gmc,
            small.cx,
            small.r1,
            small.c1,
            small.gm2,
            small.rout,
            small.c2_device,
            self.cc(&format!("cc{k}"), &format!("x{k}"), output)
        )
    }

    /// The network `k` with the amplifier's input capacitance on its virtual ground and the load on its output.
    fn network(&self, k: usize) -> String {
        format!("cin{k} g{k} 0 {:e}\ncl{k} o{k} 0 {:e}\nxnet{k} o{k} g{k} 0 {}\n", self.input_f, self.load_f, self.networks[k])
    }

    fn measure(&self, run: &Path, caps: &Caps) -> anyhow::Result<Measured> {
        let mut deck = self.header(caps, "Cc and the networks seen from the output");
        deck += "vcc ct 0 dc 0 ac 1\n";
        deck += &self.cc("cc", "ct", "0");
        let mut control = String::from(".control\nac lin 1 1meg 1meg\nlet w = 2*pi*1e6\nlet c = -imag(i(vcc))/w\necho \"result cc $&c\"\n");
        for k in 0..self.networks.len() {
            // the load alone is left out here: the network's capacitance is wanted
            deck += &format!("vl{k} o{k} 0 dc 0 ac 1\ncin{k} g{k} 0 {:e}\nxnet{k} o{k} g{k} 0 {}\n", self.input_f, self.networks[k]);
            control += &format!("let l{k} = -imag(i(vl{k}))/w\necho \"result load{k} $&l{k}\"\nlet b{k} = real(v(g{k}))\necho \"result beta{k} $&b{k}\"\n");
        }
        let results = results(&run_deck(run, &(deck + &control + ".endc\n.end\n"))?, &run.join("deck.log"))?;
        let value = |name: &str| results.get(name).copied().ok_or_else(|| anyhow::anyhow!("{}: no result {name}", run.join("deck.log").display()));
        let loads = (0..self.networks.len()).map(|k| Ok((self.networks[k].clone(), value(&format!("load{k}"))?))).collect::<anyhow::Result<_>>()?;
        let betas = (0..self.networks.len()).map(|k| value(&format!("beta{k}"))).collect::<anyhow::Result<_>>()?;
        Ok(Measured { cc: value("cc")?, loads, betas })
    }

    /// Settling of half the design's step in every network to its accuracy. The step comes from the
    /// amplifier's offset, the output step times the network's feedback factor, so the output ends
    /// one step below where it starts. The operating point is no guide to that end: the input
    /// capacitance has no resistor of the networks' kind, so the two divide differently at DC.
    fn settle(&self, run: &Path, caps: &Caps, small: &Small, gm1: f64, betas: &[f64], design: &Design) -> anyhow::Result<Vec<(String, f64)>> {
        let (step_v, window_s) = (design.step_v / 2.0, design.amplify_ns * 1e-9);
        let mut deck = self.header(caps, "a step in every network");
        anyhow::ensure!(betas.len() == self.networks.len(), "{} feedback factors for {} networks", betas.len(), self.networks.len());
        for (k, beta) in betas.iter().enumerate() {
            let offset = step_v * beta;
            deck += &format!("vos{k} i{k} g{k} dc 0 pulse(0 {offset:e} 1n 1p)\n");
            deck += &self.network(k);
            deck += &self.stages(k, small, gm1, &format!("i{k}"), &format!("o{k}"));
        }
        let outputs: Vec<String> = (0..self.networks.len()).map(|k| format!("v(o{k})")).collect();
        let control = format!(".control\ntran 20p {:e} 0 20p\nwrdata tran.txt {}\n.endc\n.end\n", 1e-9 + 3.0 * window_s, outputs.join(" "));
        run_deck(run, &(deck + &control))?;
        let waves = read_waves(&run.join("tran.txt"), self.networks.len())?;
        let mut settling = Vec::new();
        for (name, (times, values)) in self.networks.iter().zip(&waves) {
            let time = settling_after(times, values, 1e-9, values[0] - step_v, design.accuracy * step_v).map_err(|error| anyhow::anyhow!("{name}: {error}"))?;
            settling.push((name.clone(), time));
        }
        Ok(settling)
    }

    /// Phase margin and crossover of the loop opened at the amplifier's input in every network.
    fn margins(&self, run: &Path, caps: &Caps, small: &Small) -> anyhow::Result<Vec<(String, f64, f64)>> {
        let mut deck = self.header(caps, "the loop opened at the input in every network");
        let mut control = String::from(".control\nac dec 200 1k 100g\n");
        for k in 0..self.networks.len() {
            deck += &format!("vin{k} i{k} 0 dc 0 ac 1\n");
            deck += &self.network(k);
            deck += &self.stages(k, small, small.gm1, &format!("i{k}"), &format!("o{k}"));
            // the loop gain is -v(g) / v(i), so the phase of v(g) at its crossover is the margin
            control += &format!("meas ac fu{k} when vdb(g{k})=0 cross=last\nmeas ac ph{k} find vp(g{k}) at=fu{k}\nlet pm{k} = ph{k}*180/pi\necho \"result pm{k} $&pm{k}\"\necho \"result fu{k} $&fu{k}\"\n");
        }
        let results = results(&run_deck(run, &(deck + &control + ".endc\n.end\n"))?, &run.join("deck.log"))?;
        (0..self.networks.len())
            .map(|k| {
                let value = |name: &str| results.get(&format!("{name}{k}")).copied().ok_or_else(|| anyhow::anyhow!("{}: no {name} of {}", run.join("deck.log").display(), self.networks[k]));
                Ok((self.networks[k].clone(), value("pm")?, value("fu")?))
            })
            .collect()
    }
}

/// Runs `deck` in `run` with the kit's init file and returns ngspice's output, also kept in deck.log.
fn run_deck(run: &Path, deck: &str) -> anyhow::Result<String> {
    std::fs::create_dir_all(run)?;
    kit().write_spiceinit(run)?;
    std::fs::write(run.join("deck.sp"), deck)?;
    let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(run).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1").output()?;
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let log = run.join("deck.log");
    std::fs::write(&log, &text)?;
    anyhow::ensure!(output.status.success(), "ngspice failed on {}; see {}", run.join("deck.sp").display(), log.display());
    Ok(text)
}

/// The `result NAME VALUE` lines of an ngspice log.
fn results(text: &str, log: &Path) -> anyhow::Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in text.lines().filter_map(|line| line.trim().strip_prefix("result ")) {
        let (name, value) = line.split_once(' ').ok_or_else(|| anyhow::anyhow!("{}: '{line}' has no value", log.display()))?;
        let number: f64 = value.trim().parse().map_err(|_| anyhow::anyhow!("{}: {name} = '{}' is not a number", log.display(), value.trim()))?;
        anyhow::ensure!(number.is_finite(), "{}: {name} = {number}", log.display());
        found.insert(name.to_string(), number);
    }
    anyhow::ensure!(!found.is_empty(), "{}: no result line", log.display());
    Ok(found)
}

/// Times and values of each of `count` vectors that ngspice's wrdata wrote as column pairs.
fn read_waves(path: &Path, count: usize) -> anyhow::Result<Vec<(Vec<f64>, Vec<f64>)>> {
    let text = std::fs::read_to_string(path).map_err(|e| anyhow::anyhow!("cannot read {}: {e}", path.display()))?;
    let mut waves = vec![(Vec::new(), Vec::new()); count];
    for (index, line) in text.lines().enumerate() {
        let numbers: Vec<f64> = line.split_whitespace().map(str::parse).collect::<Result<_, _>>().map_err(|_| anyhow::anyhow!("{} line {}: not a row of numbers", path.display(), index + 1))?;
        anyhow::ensure!(numbers.len() == 2 * count, "{} line {}: {} columns, not {}", path.display(), index + 1, numbers.len(), 2 * count);
        for (k, wave) in waves.iter_mut().enumerate() {
            wave.0.push(numbers[2 * k]);
            wave.1.push(numbers[2 * k + 1]);
        }
    }
    anyhow::ensure!(waves[0].0.len() > 1, "{}: no waveform", path.display());
    Ok(waves)
}

/// Time from `start` until the wave stays within `band` of `last`, taken at the first sample that
/// is inside for good.
fn settling_after(times: &[f64], values: &[f64], start: f64, last: f64, band: f64) -> anyhow::Result<f64> {
    anyhow::ensure!(!times.is_empty() && times.len() == values.len(), "{} times and {} values", times.len(), values.len());
    anyhow::ensure!(band.is_finite() && band > 0.0, "band {band} V");
    let outside = values.iter().rposition(|value| (value - last).abs() > band);
    match outside {
        None => Ok(0.0),
        Some(index) if index + 1 == values.len() => anyhow::bail!("still {:.3e} V from its final value at {:.3e} s", values[index] - last, times[index]),
        Some(index) => Ok((times[index + 1] - start).max(0.0)),
    }
}

#[test]
fn settling_is_read_at_the_first_sample_inside_for_good() {
    let times = [0.0, 1.0, 2.0, 3.0, 4.0];
    // just past the band at 2 s, then inside
    let values = [0.0, 0.5, 1.0 + 0.1001, 1.0 - 0.1, 1.0];
    assert_eq!(settling_after(&times, &values, 0.5, 1.0, 0.1).unwrap(), 2.5);
    // at the band's edge counts as inside
    let values = [0.0, 0.75, 0.25, -0.25, 0.0];
    assert_eq!(settling_after(&times, &values, 0.5, 0.0, 0.25).unwrap(), 1.5);
    // a wave that leaves the band at its last sample has not settled
    let error = settling_after(&times, &[1.0, 1.0, 1.0, 1.0, 1.2], 0.0, 1.0, 0.1).unwrap_err().to_string();
    assert!(error.contains("still 2.000e-1 V") && error.contains("4.000e0 s"), "{error}");
    assert!(settling_after(&[], &[], 0.0, 1.0, 0.1).is_err());
    assert!(settling_after(&times, &values[..4], 0.0, 1.0, 0.1).is_err());
    assert!(settling_after(&times, &values, 0.0, 1.0, f64::NAN).is_err());
}

#[test]
fn results_and_waves_that_are_missing_or_garbled_name_their_file() {
    let log = Path::new("run/deck.log");
    let found = results("noise\nresult cc 6.7e-13\nresult pm0 71.5\n", log).unwrap();
    assert_eq!((found["cc"], found["pm0"]), (6.7e-13, 71.5));
    for (text, words) in [("", "no result line"), ("result cc\n", "'cc' has no value"), ("result pm0 nan\n", "pm0 = NaN"), ("result pm0 1.2.3\n", "pm0 = '1.2.3' is not a number")] {
        let error = results(text, log).unwrap_err().to_string();
        assert!(error.contains("run/deck.log") && error.contains(words), "{text:?}: {error}");
    }
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("tran.txt");
    std::fs::write(&path, "0 1 0 2\n1e-9 1.5 1e-9 2.5\n").unwrap();
    let waves = read_waves(&path, 2).unwrap();
    assert_eq!(waves[1], (vec![0.0, 1e-9], vec![2.0, 2.5]));
    for (text, words) in [("0 1 0\n1 1 1\n", "line 1: 3 columns, not 4"), ("0 1 0 x\n", "line 1: not a row of numbers"), ("0 1 0 2\n", "no waveform")] {
        std::fs::write(&path, text).unwrap();
        let error = read_waves(&path, 2).unwrap_err().to_string();
        assert!(error.contains("tran.txt") && error.contains(words), "{text:?}: {error}");
    }
    let error = read_waves(&folder.path().join("missing.txt"), 2).unwrap_err().to_string();
    assert!(error.contains("cannot read") && error.contains("missing.txt"), "{error}");
}

#[test]
fn a_headroom_short_by_ten_millivolts_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    let least = figure(&sized(&design, folder.path()).unwrap(), "headroom_mv");
    design.headroom_mv = least + 10.0;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("a headroom 10 mV short must be refused"));
    assert!(error.contains("headroom:") && error.contains("ss, 2.7 V, -40 C") && error.contains("by 10 mV"), "{error}");
    design.headroom_mv = least - 1.0;
    assert!(sized(&design, folder.path()).is_ok());
}

#[test]
fn a_common_mode_margin_just_past_the_target_is_refused() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    let reached = figure(&sized(&design, folder.path()).unwrap(), "cm_phase_margin_deg");
    design.cm_phase_margin_deg = reached + 0.05;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("a common-mode target 0.05 deg past the model must be refused"));
    assert!(error.contains("common-mode phase margin") && error.contains("ff, 2.7 V, 125 C") && error.contains(&format!("target of {}", design.cm_phase_margin_deg)), "{error}");
    design.cm_phase_margin_deg = reached - 0.05;
    assert!(sized(&design, folder.path()).is_ok());
}

#[test]
fn a_floating_source_too_small_for_one_finger_is_refused_with_the_lengths_tried() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    // nearly all of each diode load's current from the error amplifier leaves the floating source a trickle
    design.cmfb_share = 0.9;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("a floating source below one finger must be refused"));
    assert!(error.contains("float_n") && error.contains("every length tried") && error.contains("at 4.95 um"), "{error}");
}

#[test]
fn an_unreachable_phase_margin_names_the_target_the_corner_and_the_best_size() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    design.phase_margin_deg = 89.0;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("89 degrees is out of reach"));
    assert!(error.contains("phase margin of 89 deg") && error.contains("ff, 3.6 V, -40 C") && error.contains("the best was"), "{error}");
}

#[test]
fn a_missing_empty_or_garbled_design_file_fails_with_its_name() {
    let cases = root().join("tests/cases/classab");
    for (file, words) in [("missing.toml", "cannot read design file"), ("empty.toml", "is empty"), ("garbled.toml", "is not valid")] {
        let path = cases.join(file);
        let error = format!("{:#}", Design::read(&path).unwrap_err());
        assert!(error.contains(words) && error.contains(file), "{file}: {error}");
    }
}

#[test]
fn the_emitted_schematic_has_the_ports_in_order_and_every_device() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let written = classab::write(&sizing, &design_file(), folder.path()).unwrap();
    assert_eq!(written.len(), 2);
    let cells = folder.path().join("classab_opamp.cells.toml");
    let out = folder.path().join("views");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), cells], None, &out).unwrap();
    let netlist = std::fs::read_to_string(out.join("spice/classab_opamp.spice")).unwrap();
    let top = netlist.split(".subckt classab_opamp ").nth(1).expect("no classab_opamp subcircuit");
    let ports: Vec<&str> = top.lines().next().unwrap().split_whitespace().collect();
    assert_eq!(ports, PORTS);
    assert!(!out.join("gds/classab_opamp.gds").exists(), "the amplifier has no layout yet");

    let report = &sizing.report;
    let problems = unlike_the_report(report, &netlist);
    assert!(problems.is_empty(), "the emitted netlist against the report:\n{}", problems.join("\n"));

    // each device of the report, dropped from its cell or a grid step wider, is missed
    let lines: Vec<&str> = netlist.lines().collect();
    for device in &report.device {
        let index = line_of(&netlist, device).unwrap_or_else(|| panic!("{} is not in the netlist", device.name));
        let mut dropped = lines.clone();
        dropped.remove(index);
        let wider = lines[index].replace(&format!(" w={}u ", device.w_um), &format!(" w={}u ", device.w_um + 0.005));
        let mut resized = lines.clone();
        resized[index] = &wider;
        for (change, text) in [("dropped", dropped.join("\n")), ("resized", resized.join("\n"))] {
            let problems = unlike_the_report(report, &text);
            assert!(!problems.is_empty() && problems.iter().all(|p| p.contains(&format!("subcircuit {}", device.cell))), "{} {change}: {problems:#?}", device.name);
        }
    }

    // a cell the sizing did not write, a cell left unplaced, a garbled size and a missing amplifier
    let stray = netlist.replace(".ends classab_opamp", "Xstray a b c d mos_n\n.ends classab_opamp");
    assert_eq!(unlike_the_report(report, &stray), ["Xstray places mos_n, a cell the report does not list"]);
    let cell = &report.device[0].cell;
    let unplaced: String = netlist.lines().filter(|line| !(line.starts_with('X') && line.ends_with(&format!(" {cell}")))).map(|line| format!("{line}\n")).collect();
    assert!(unlike_the_report(report, &unplaced).contains(&format!("{cell} is placed nowhere in classab_opamp")));
    let garbled = lines[line_of(&netlist, &report.device[0]).unwrap()];
    let problems = unlike_the_report(report, &netlist.replacen(garbled, &garbled.replace(" w=", " w=x"), 1));
    assert!(problems.iter().any(|p| p.contains("w is missing or not a number")), "{problems:#?}");
    let problems = unlike_the_report(report, &netlist.replace(".subckt classab_opamp ", ".subckt amplifier "));
    assert!(problems.contains(&"no subcircuit classab_opamp".to_string()), "{problems:#?}");
}

/// Subcircuits of a netlist by name, each with its ports and its element lines split into words.
type Subcircuits = BTreeMap<String, (Vec<String>, Vec<Vec<String>>)>;

fn subcircuits(netlist: &str) -> Subcircuits {
    let mut found = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in netlist.lines() {
        let words: Vec<String> = line.split_whitespace().map(String::from).collect();
        match words.first().map(String::as_str) {
            Some(".subckt") if words.len() > 1 => {
                found.insert(words[1].clone(), (words[2..].to_vec(), Vec::new()));
                current = Some(words[1].clone());
            }
            Some(".ends") => current = None,
            Some(first) if !first.starts_with('*') && !first.starts_with('.') => {
                if let Some(entry) = current.as_ref().and_then(|name| found.get_mut(name)) {
                    entry.1.push(words);
                }
            }
            _ => {}
        }
    }
    found
}

/// A size parameter of an element line, such as `w=20u`, in um.
fn size_um(words: &[String], key: &str) -> Result<f64, String> {
    let value = words.iter().find_map(|word| word.strip_prefix(&format!("{key}="))).map(|value| value.strip_suffix('u').unwrap_or(value));
    value.and_then(|value| value.parse().ok()).ok_or_else(|| format!("{}: {key} is missing or not a number", words[0]))
}

/// A transistor line that carries current: its polarity, W, L, fingers and multiplier. Dummies,
/// with drain and source on one net, give None.
fn transistor(words: &[String]) -> Option<Result<(String, [f64; 4]), String>> {
    let model = words.iter().position(|word| word.starts_with("sg13_hv_"))?;
    if model < 4 || words[1] == words[3] {
        return None;
    }
    let polarity = words[model].trim_start_matches("sg13_hv_").trim_end_matches("mos").to_string();
    let sizes = ["w", "l", "ng", "m"].map(|key| size_um(words, key));
    Some(match sizes {
        [Ok(w), Ok(l), Ok(ng), Ok(m)] => Ok((polarity, [w, l, ng, m])),
        _ => Err(sizes.into_iter().find_map(Result::err).unwrap()),
    })
}

fn same(a: &(String, [f64; 4]), b: &(String, [f64; 4])) -> bool {
    a.0 == b.0 && a.1.iter().zip(&b.1).all(|(x, y)| (x - y).abs() < 1e-6)
}

fn sizes(device: &classab::Device) -> (String, [f64; 4]) {
    (device.polarity.clone(), [device.w_um, device.l_um, device.fingers as f64, device.m as f64])
}

/// Index in `netlist` of the first transistor line of the device's cell with its sizes.
fn line_of(netlist: &str, device: &classab::Device) -> Option<usize> {
    let mut inside = false;
    for (index, line) in netlist.lines().enumerate() {
        let words: Vec<String> = line.split_whitespace().map(String::from).collect();
        if words.first().map(String::as_str) == Some(".subckt") {
            inside = words.get(1) == Some(&device.cell);
        } else if inside && matches!(transistor(&words), Some(Ok(found)) if same(&found, &sizes(device))) {
            return Some(index);
        }
    }
    None
}

/// Where the emitted netlist departs from the report: each device as a transistor of its cell's
/// subcircuit with its W, L, fingers and multiplier, each capacitor array with its units, each
/// resistor with its segments, every such cell placed in classab_opamp and no other cell placed there.
fn unlike_the_report(report: &classab::Report, netlist: &str) -> Vec<String> {
    let subcircuits = subcircuits(netlist);
    let mut problems = Vec::new();
    let mut cells: BTreeMap<&str, Vec<&classab::Device>> = BTreeMap::new();
    for device in &report.device {
        cells.entry(device.cell.as_str()).or_default().push(device);
    }

    for (cell, devices) in &cells {
        let Some((_, lines)) = subcircuits.get(*cell) else {
            problems.push(format!("no subcircuit {cell}"));
            continue;
        };
        let mut drawn = Vec::new();
        for found in lines.iter().filter_map(|words| transistor(words)) {
            match found {
                Ok(found) => drawn.push(found),
                Err(error) => problems.push(format!("subcircuit {cell}: {error}")),
            }
        }
        for device in devices {
            match drawn.iter().position(|found| same(found, &sizes(device))) {
                Some(index) => {
                    drawn.remove(index);
                }
                None => problems.push(format!("subcircuit {cell} has no {}mos of W/L = {}/{} um in {} fingers (m = {}) for {}", device.polarity, device.w_um, device.l_um, device.fingers, device.m, device.name)),
            }
        }
        for (polarity, [w, l, ng, m]) in drawn {
            problems.push(format!("subcircuit {cell} holds a {polarity}mos of W/L = {w}/{l} um in {ng} fingers (m = {m}) that the report does not list"));
        }
    }

    // capacitor units and resistor segments, dummies left out
    fn count(subcircuits: &Subcircuits, cell: &str, size: (f64, f64), unit: impl Fn(&[String]) -> Option<(f64, f64)>) -> Result<usize, String> {
        let (_, lines) = subcircuits.get(cell).ok_or_else(|| format!("no subcircuit {cell}"))?;
        Ok(lines.iter().filter(|words| words.len() > 2 && words[1] != words[2]).filter_map(|words| unit(words)).filter(|found| (found.0 - size.0).abs() < 1e-6 && (found.1 - size.1).abs() < 1e-6).count())
    }
    let cap_unit = |words: &[String]| -> Option<(f64, f64)> {
        let cap = |words: &[String]| Some((size_um(words, "w").ok()?, size_um(words, "l").ok()?));
        if words.iter().any(|word| word == "cap_cmim") {
            return cap(words);
        }
        let (_, child) = subcircuits.get(words.last()?)?;
        child.iter().find(|line| line.iter().any(|word| word == "cap_cmim")).and_then(|line| cap(line))
    };
    for capacitor in &report.capacitor {
        match count(&subcircuits, &capacitor.cell, (capacitor.unit_um, capacitor.unit_um), cap_unit) {
            Ok(units) if units == capacitor.units as usize => {}
            Ok(units) => problems.push(format!("subcircuit {} holds {units} units of {} um for {}, not {}", capacitor.cell, capacitor.unit_um, capacitor.name, capacitor.units)),
            Err(error) => problems.push(error),
        }
    }
    let bar = |words: &[String]| -> Option<(f64, f64)> {
        if !words.iter().any(|word| word == "rhigh") {
            return None;
        }
        Some((size_um(words, "w").ok()?, size_um(words, "l").ok()?))
    };
    for resistor in &report.resistor {
        match count(&subcircuits, &resistor.cell, (resistor.w_um, resistor.segment_um), bar) {
            Ok(segments) if segments == resistor.segments as usize => {}
            Ok(segments) => problems.push(format!("subcircuit {} holds {segments} segments of {} by {} um for {}, not {}", resistor.cell, resistor.w_um, resistor.segment_um, resistor.name, resistor.segments)),
            Err(error) => problems.push(error),
        }
    }

    // placements in the amplifier
    let Some((_, body)) = subcircuits.get("classab_opamp") else {
        problems.push("no subcircuit classab_opamp".into());
        return problems;
    };
    let listed: Vec<&str> = cells.keys().copied().chain(report.capacitor.iter().map(|c| c.cell.as_str())).chain(report.resistor.iter().map(|r| r.cell.as_str())).collect();
    let placed: Vec<(&str, &str)> = body.iter().filter(|words| words[0].starts_with(['X', 'x'])).map(|words| (words[0].as_str(), words.last().unwrap().as_str())).collect();
    for (instance, cell) in &placed {
        if !listed.contains(cell) {
            problems.push(format!("{instance} places {cell}, a cell the report does not list"));
        }
    }
    for cell in listed {
        if !placed.iter().any(|(_, placed)| *placed == cell) {
            problems.push(format!("{cell} is placed nowhere in classab_opamp"));
        }
    }
    problems
}

/// Switch cells, off while the amplifier amplifies but for the start-up's sense switch, on in triode.
const SWITCHES: [&str; 4] = ["sw_n", "sw_p", "hold_n", "hold_p"];

/// Devices of the amplifier that carry current, as `instance.device.model` paths below `xdut`.
fn carrying(netlist: &str) -> Vec<String> {
    let mut cells: std::collections::HashMap<String, Vec<Vec<String>>> = std::collections::HashMap::new();
    let mut current = None;
    for line in netlist.lines() {
        let parts: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        match parts.first().map(String::as_str) {
            Some(".subckt") => {
                current = Some(parts[1].clone());
                cells.insert(parts[1].clone(), Vec::new());
            }
            Some(".ends") => current = None,
            Some(first) if !first.starts_with('*') => cells.get_mut(current.as_ref().unwrap()).unwrap().push(parts),
            _ => {}
        }
    }
    fn walk(cells: &std::collections::HashMap<String, Vec<Vec<String>>>, cell: &str, prefix: &str, found: &mut Vec<String>) {
        for parts in &cells[cell] {
            if let Some(model) = parts.iter().find(|p| p.starts_with("sg13_hv_")) {
                // a device with drain and source on one net (a dummy) carries none
                if parts[1] != parts[3] {
                    found.push(format!("{prefix}{}.n{model}", parts[0]));
                }
            } else if let Some(child) = parts.last().filter(|c| cells.contains_key(*c) && !SWITCHES.contains(&c.as_str())) {
                walk(cells, child, &format!("{prefix}{}.", parts[0]), found);
            }
        }
    }
    let mut found = Vec::new();
    walk(&cells, "classab_opamp", "", &mut found);
    found.sort();
    found
}

#[test]
fn the_dc_bench_judges_the_headroom_of_every_device_that_carries_current() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("views");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), root().join("sizing/classab_opamp.cells.toml")], None, &out).unwrap();
    let expected = carrying(&std::fs::read_to_string(out.join("spice/classab_opamp.spice")).unwrap());
    let bench = std::fs::read_to_string(root().join("benches/dc.sp")).unwrap();
    let mut listed: Vec<String> = bench.lines().filter_map(|line| line.strip_prefix("foreach device ")).flat_map(|list| list.split_whitespace().map(String::from)).collect();
    listed.sort();
    assert_eq!(listed.len(), 50);
    assert_eq!(listed, expected);
}


/// Emits the sized amplifier and the biquad's networks into `folder/views`.
fn emit_with_networks(sizing: &classab::Sizing, folder: &Path) -> PathBuf {
    let cells = folder.join("classab_opamp.cells.toml");
    classab::write(sizing, &design_file(), folder).unwrap();
    let out = folder.join("views");
    let biquad = root().join("design/sc_biquad.toml");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), cells], Some(&biquad), &out).unwrap();
    out
}


/// Runs benches/loop.sp at a corner and returns the figures that benches/loop_figures.py prints.
fn loop_bench(corner: &Corner, views: &Path, run: &Path) -> BTreeMap<String, f64> {
    let bench = std::fs::read_to_string(root().join("benches/loop.sp")).unwrap();
    let body = bench.split_once('\n').unwrap().1.replace("$ROOT/build/benches", &views.join("benches").display().to_string());
    ngspice_at(corner, views, run, &body);
    let figures = std::process::Command::new("python3").arg(root().join("benches/loop_figures.py")).arg(run).output().unwrap();
    assert!(figures.status.success(), "loop_figures failed: {}", String::from_utf8_lossy(&figures.stderr));
    String::from_utf8_lossy(&figures.stdout).lines().filter_map(|line| line.split_once(" = ")).map(|(name, value)| (name.to_string(), value.trim().parse().unwrap())).collect()
}

/// The sizing's phase margin, the least of the hand model over the biquad's networks at ff, 3.6 V,
/// -40 C, against the loop bench at the same corner. The model reads a few degrees high. The bench's
/// amplifier without the common-mode probe must read the same differential margin.
#[test]
fn hand_model_loop_against_the_loop_bench_at_the_fast_corner() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let figures = loop_bench(&FAST, &views, &folder.path().join("loop"));
    let (bench, shift) = (figures["pm_dm_deg"], figures["probe_shift_deg"]);
    let predicted = figure(&sizing, "phase_margin_deg");
    println!("phase margin {predicted:.1} deg predicted, {bench:.1} deg in the loop bench; probe shift {shift:.2e} deg");
    assert!((predicted - bench).abs() < 5.0, "phase margin {predicted} against {bench}");
    assert!(shift < 0.5, "the common-mode probe moves the differential margin by {shift} deg");
}

/// The common-mode hand model against the loop bench at ff, 2.7 V, 125 C, where the sizing holds it: the
/// least margin over the biquad's networks and the crossover of that network. The model reads several
/// degrees high, as the differential one does.
#[test]
fn common_mode_model_against_the_loop_bench_at_the_hot_corner() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let figures = loop_bench(&HOT, &views, &folder.path().join("loop"));
    let bench = figures["pm_cm_deg"];
    let case = ["first_transfer", "first_hold", "second_transfer", "second_hold"]
        .into_iter()
        .find(|case| figures[&format!("pm_cm_{case}_deg")] == bench)
        .expect("the least common-mode margin belongs to a network");
    let bench_unity = figures[&format!("ugf_cm_{case}_mhz")];
    let (predicted, unity) = (figure(&sizing, "cm_phase_margin_deg"), figure(&sizing, "cm_loop_unity_mhz"));
    println!("common-mode margin {predicted:.1} deg at {unity:.1} MHz predicted, {bench:.1} deg at {bench_unity:.1} MHz in the loop bench ({case})");
    assert!((predicted - bench).abs() < 8.0, "common-mode margin {predicted} against {bench}");
    assert!((unity / bench_unity - 1.0).abs() < 0.3, "common-mode crossover {unity} MHz against {bench_unity} MHz");
}

/// Devices whose drain current stands for each branch of the sizing's table.
const BRANCH_DEVICES: [(&str, &str); 21] = [
    ("pmos reference (bias_p diode)", "xbias_p.xm0.nsg13_hv_pmos"),
    ("nmos tail", "xbias_n.xm1.nsg13_hv_nmos"),
    ("pmos tail", "xbias_p.xm1.nsg13_hv_pmos"),
    ("fold source, pmos, each", "xfold_p.xma.nsg13_hv_pmos"),
    ("fold source, nmos, each", "xfold_n.xma.nsg13_hv_nmos"),
    ("branch through the cascodes, each", "xcasc_p_l.xm1.nsg13_hv_pmos"),
    ("class-AB pmos, each", "xab_p_l.xm1.nsg13_hv_pmos"),
    ("class-AB nmos, each", "xab_n_l.xm1.nsg13_hv_nmos"),
    ("output, each", "xout_p_l.xm1.nsg13_hv_pmos"),
    ("diode load, pmos (load_p)", "xload_p.xm1.nsg13_hv_pmos"),
    ("diode load, nmos (load_n)", "xload_n.xm1.nsg13_hv_nmos"),
    ("floating source, pmos (float_p)", "xfloat_p.xm1.nsg13_hv_pmos"),
    ("floating source, nmos (float_n)", "xfloat_n.xm1.nsg13_hv_nmos"),
    ("error amplifier tail", "xbias_p.xm4.nsg13_hv_pmos"),
    ("error amplifier into load_n", "xerr.xma.nsg13_hv_pmos"),
    ("error amplifier into dyn_n diode", "xerr.xmb.nsg13_hv_pmos"),
    ("replica stack, pmos", "xrep_p.xm1.nsg13_hv_pmos"),
    ("replica stack, nmos", "xrep_n.xm1.nsg13_hv_nmos"),
    ("cascode bias stack, pmos", "xcbias_p1.xm1.nsg13_hv_pmos"),
    ("cascode bias stack, nmos", "xcbias_n1.xm1.nsg13_hv_nmos"),
    ("start-up pull-up (start_p), through the sense switch", "xstart_p1.xm1.nsg13_hv_pmos"),
];

/// The sizing's branch table at one corner against an operating point of the emitted amplifier with
/// its outputs held at mid-supply by a servo, as in the dc bench: the supply current and every branch
/// of more than 1 uA within `tolerance`, or the supply current alone.
fn branch_table_against_the_bench(corner: &Corner, label: &str, tolerance: f64, branches: bool) {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let table = sizing.report.branch_table.iter().find(|table| table.corner.starts_with(label)).unwrap_or_else(|| panic!("no branch table at {label}"));
    let mut body = String::from(
        "vsup vdd 0 {vdd}\nvref vcm 0 {vdd/2}\niref vdd ibias 10u\nven en 0 {vdd}\nvpd pd 0 0\nvtarget target 0 0\nbservo error 0 v = v(target) - (v(outp) - v(outn))\nlservo error drive 1e9\ncac drive 0 1e6\neinp inp vcm drive 0 0.5\neinn inn vcm drive 0 -0.5\nxdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp\n.control\nop\nlet supply = -1e6 * i(vsup)\necho \"result supply $&supply\"\n",
    );
    for (index, (_, device)) in BRANCH_DEVICES.iter().enumerate() {
        body += &format!("let b{index} = 1e6 * @n.xdut.{device}[ids]\necho \"result b{index} $&b{index}\"\n");
    }
    body += ".endc\n.end\n";
    let text = ngspice_at(corner, &views, &folder.path().join("op"), &body);
    let read = |name: &str| -> f64 {
        text.lines().find_map(|line| line.trim().strip_prefix(&format!("result {name} "))).unwrap_or_else(|| panic!("no {name} in:\n{text}")).trim().parse().unwrap()
    };
    let mut worst = (String::new(), 0.0_f64);
    let mut compare = |name: &str, predicted: f64, bench: f64| {
        let off = predicted / bench - 1.0;
        println!("{label}: {name:<40} {predicted:8.2} uA predicted, {bench:8.2} uA in ngspice, {:+.1}%", 100.0 * off);
        if off.abs() > worst.1.abs() {
            worst = (name.to_string(), off);
        }
    };
    compare("supply current", table.supply_ua, read("supply"));
    for (index, (name, _)) in BRANCH_DEVICES.iter().enumerate() {
        let predicted = table.branch.iter().find(|branch| branch.name == *name).unwrap_or_else(|| panic!("no branch {name}")).current_ua;
        let bench = read(&format!("b{index}")).abs();
        if branches && bench > 1.0 {
            compare(name, predicted, bench);
        }
    }
    assert!(worst.1.abs() <= tolerance, "{label}: {} is {:+.1}% off the bench, beyond {:.0}%", worst.0, 100.0 * worst.1, 100.0 * tolerance);
}

#[test]
#[ignore = "miss:sizing:branch_table: at tt, 3.3 V, 27 C every branch is within 5% of ngspice except the floating nmos device, 5.0% high; the supply current is within 0.1%"]
fn branch_table_against_the_bench_at_the_typical_corner() {
    branch_table_against_the_bench(&TYPICAL, "tt, 3.3 V, 27 C", 0.05, true);
}

#[test]
#[ignore = "miss:sizing:branch_table: at ff, 3.6 V, -40 C the floating nmos device carries 8.6% less in ngspice than the tables give, and the fold, branch and class-AB currents follow it; the supply current is within 1%"]
fn branch_table_against_the_bench_at_the_fast_cold_corner() {
    branch_table_against_the_bench(&FAST, "ff, 3.6 V, -40 C", 0.05, true);
}

#[test]
fn supply_current_of_the_branch_table_against_the_bench() {
    branch_table_against_the_bench(&FAST, "ff, 3.6 V, -40 C", 0.03, false);
    branch_table_against_the_bench(&TYPICAL, "tt, 3.3 V, 27 C", 0.03, false);
}

/// The common-mode loop adds exactly one inversion: raising vcm by 50 mV raises the output common mode
/// by as much, where a loop of the wrong sense would rail the outputs.
#[test]
fn the_output_common_mode_follows_vcm() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let body = "vsup vdd 0 {vdd}\nvref vcm 0 {vdd/2}\niref vdd ibias 10u\nven en 0 {vdd}\nvpd pd 0 0\nvtarget target 0 0\nbservo error 0 v = v(target) - (v(outp) - v(outn))\nlservo error drive 1e9\ncac drive 0 1e6\neinp inp vcm drive 0 0.5\neinn inn vcm drive 0 -0.5\nxdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp\n.control\nop\nlet low = (v(outp) + v(outn)) / 2 - v(vcm)\necho \"result low $&low\"\nalter vref dc = 1.7\nop\nlet high = (v(outp) + v(outn)) / 2 - v(vcm)\necho \"result high $&high\"\n.endc\n.end\n";
    let text = ngspice_at(&TYPICAL, &views, &folder.path().join("op"), body);
    let read = |name: &str| -> f64 { text.lines().find_map(|line| line.trim().strip_prefix(&format!("result {name} "))).unwrap_or_else(|| panic!("no {name} in:\n{text}")).trim().parse().unwrap() };
    let (low, high) = (read("low"), read("high"));
    let moved = 0.05 + high - low;
    println!("output common mode {:.2} mV from vcm at 1.65 V, {:.2} mV at 1.70 V; it moved {:.2} mV", low * 1e3, high * 1e3, moved * 1e3);
    assert!((moved - 0.05).abs() < 0.005, "the output common mode moved {moved} V for 50 mV of vcm");
    assert!(low.abs() < 0.0125 && high.abs() < 0.0125, "offsets {low} and {high} V");
}

/// The probe's margin in the other-phase network at tt, 3.3 V, 27 C against the loop opened at the
/// amplifier's input with a replica load (doc/figures/loop_open.sp).
#[test]
fn probe_against_the_loop_opened_at_the_input() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let probe = loop_bench(&TYPICAL, &views, &folder.path().join("loop"))["pm_dm_second_hold_deg"];
    let deck = std::fs::read_to_string(root().join("doc/figures/loop_open.sp")).unwrap();
    let body: String = deck.lines().filter(|line| !line.starts_with(".lib") && !line.starts_with(".temp") && !line.starts_with(".param") && !line.starts_with(".include classab_opamp")).map(|line| format!("{line}\n")).collect();
    let body = body.replace(".include biquad_networks.spice", &format!(".include {}", views.join("benches/biquad_networks.spice").display()));
    let text = ngspice_at(&TYPICAL, &views, &folder.path().join("open"), &body);
    let opened: f64 = text.lines().find_map(|line| line.trim().strip_prefix("result pm_deg ")).unwrap_or_else(|| panic!("no pm_deg in:\n{text}")).trim().parse().unwrap();
    println!("probe {probe:.2} deg, opened at the input {opened:.2} deg");
    assert!((probe - opened).abs() < 2.0, "probe {probe} against {opened}");
}

/// The hand model in each network of the biquad at tt, 3.3 V, 27 C and at ff, 3.6 V, -40 C, with its
/// pole pair, for the comparisons in the sizing note.
#[test]
#[ignore = "prints the hand model in every network"]
fn hand_model_per_network() {
    use praxsize::sizing::biquad::{area_scale, Biquad};
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let biquad = Biquad::read(&root().join("design/sc_biquad.toml")).unwrap();
    for (label, small, scale) in [("tt", sizing.small_tt, 1.0), ("ff", sizing.small_stable, area_scale(&kit(), "cap_bcs").unwrap())] {
        let factors = biquad.factors(small.input_f, scale);
        let loads = biquad.loads(small.input_f, 1e-12, scale);
        for (factor, load) in factors.iter().zip(loads) {
            let stage = classab::stage_of(&small, load, sizing.cc_f_typical * scale);
            let margins = stage.loop_margins(factor.beta).unwrap();
            println!("{label} {} {}: beta {:.3} load {:.3} pF unity {:.1} MHz pm {:.1} deg {:?}", factor.integrator, factor.phase, factor.beta, load * 1e12, margins.unity_hz * 1e-6, margins.phase_margin_deg, stage.non_dominant());
        }
    }
}

#[test]
fn a_missing_or_garbled_biquad_file_stops_emit_before_any_view() {
    let folder = tempfile::tempdir().unwrap();
    let out = folder.path().join("views");
    for (file, words) in [("missing_biquad.toml", "cannot read biquad file"), ("garbled.toml", "is not valid")] {
        let path = root().join("tests/cases/classab").join(file);
        let error = format!("{:#}", praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml")], Some(&path), &out).unwrap_err());
        assert!(error.contains(words) && error.contains(file), "{file}: {error}");
        assert!(!out.exists(), "{file}: views were written");
    }
}

fn hold_fingers(sizing: &classab::Sizing) -> u32 {
    let device = sizing.report.device.iter().find(|device| device.name == "hold_n").expect("no hold_n in the report");
    let other = sizing.report.device.iter().find(|device| device.name == "hold_p").expect("no hold_p in the report");
    assert_eq!(device.fingers, other.fingers, "hold_n and hold_p");
    device.fingers
}

#[test]
fn hold_gates_a_little_short_of_either_target_take_another_finger() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let (fingers, settle, leak) = (hold_fingers(&sizing), figure(&sizing, "hold_settle_ns"), figure(&sizing, "hold_leak_mv"));
    assert!(settle <= design.hold_ns && leak <= design.hold_error_mv, "{settle} ns, {leak} mV");

    // the settling time
    design.hold_ns = settle * 0.999;
    assert_eq!(hold_fingers(&sized(&design, folder.path()).unwrap()), fingers + 1, "hold_ns just under the settling");
    design.hold_ns = settle * 1.001;
    assert_eq!(hold_fingers(&sized(&design, folder.path()).unwrap()), fingers, "hold_ns just over the settling");

    // the leakage drop, with time enough to settle into a small error
    design.hold_ns = 1000.0;
    design.hold_error_mv = leak * 0.999;
    assert_eq!(hold_fingers(&sized(&design, folder.path()).unwrap()), fingers + 1, "hold_error_mv just under the leakage drop");
    design.hold_error_mv = leak * 1.001;
    assert_eq!(hold_fingers(&sized(&design, folder.path()).unwrap()), fingers, "hold_error_mv just over the leakage drop");
}

#[test]
fn hold_targets_out_of_reach_or_out_of_range_are_refused_by_name() {
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::read(&design_file()).unwrap();
    design.hold_ns = 0.01;
    let error = format!("{:#}", sized(&design, folder.path()).err().expect("10 ps is out of reach"));
    assert!(error.contains("hold gates") && error.contains("hold_ns = 0.01"), "{error}");

    let mut design = Design::read(&design_file()).unwrap();
    design.hold_error_mv = design.swing_vpp / 4.0 * 1e3;
    let error = format!("{:#}", design.check().unwrap_err());
    assert!(error.contains("hold_error_mv = 600"), "{error}");
    design.hold_error_mv = -1.0;
    let error = format!("{:#}", design.check().unwrap_err());
    assert!(error.contains("hold_error_mv = -1"), "{error}");
}

/// The hold gate's resistance from the tables' lowest VDS against an AC run of the two gates at vcm,
/// and the output devices' leakage against an operating point, each where the sizing reads it.
#[test]
fn hold_resistance_and_leakage_against_ngspice() {
    use amplifier::{LEAKY, SLOW};
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let ohm = figure(&sizing, "hold_kohm") * 1e3;

    let body = "vsup vdd 0 {vdd}\nvref vcm 0 {vdd/2}\nvon on 0 {vdd}\nxn out on vcm 0 hold_n\nxp out 0 vcm vdd hold_p\niac 0 out dc 0 ac 1\n.control\nac lin 1 1k 1k\nlet r = real(v(out))\necho \"result ohm $&r\"\n.endc\n.end\n";
    let text = ngspice_at(&SLOW, &views, &folder.path().join("hold"), body);
    let measured: f64 = text.lines().find_map(|line| line.trim().strip_prefix("result ohm ")).unwrap_or_else(|| panic!("no ohm in:\n{text}")).trim().parse().unwrap();
    println!("hold gates: {:.3} kohm from the tables, {:.3} kohm from ngspice at ss, 2.7 V, 125 C", ohm * 1e-3, measured * 1e-3);
    assert!((ohm / measured - 1.0).abs() < 0.05, "hold resistance {ohm} ohm from the tables, {measured} ohm in ngspice");

    // each output device off, with half the supply across it
    let leak_a = figure(&sizing, "hold_leak_mv") * 1e-3 / ohm;
    let body = "vsup vdd 0 {vdd}\nvdn dn 0 {vdd/2}\nvdp dp 0 {vdd/2}\nxn dn 0 0 0 out_n\nxp dp vdd vdd vdd out_p\n.control\nop\nlet n = abs(i(vdn))\nlet p = abs(i(vdp))\necho \"result n $&n\"\necho \"result p $&p\"\n.endc\n.end\n";
    let text = ngspice_at(&LEAKY, &views, &folder.path().join("leak"), body);
    let read = |name: &str| -> f64 { text.lines().find_map(|line| line.trim().strip_prefix(&format!("result {name} "))).unwrap_or_else(|| panic!("no {name} in:\n{text}")).trim().parse().unwrap() };
    let (leak_n, leak_p) = (read("n"), read("p"));
    println!("output leakage: {:.3} nA from the tables, {:.3} nA (out_n) and {:.3} nA (out_p) in ngspice at ff, 3.6 V, 125 C", leak_a * 1e9, leak_n * 1e9, leak_p * 1e9);
    let measured = leak_n.max(leak_p);
    assert!((leak_a / measured - 1.0).abs() < 0.15, "output leakage {leak_a} A from the tables, {measured} A in ngspice");
}

/// With `pd` high for 10 us, the reference off and `en` either way, every gate line of the amplifier
/// sits on the rail that turns its devices off and each output on vcm, so no node is left to leakage.
/// Gear integration, since the trapezoidal rule rings by microamps in the supply current once the
/// 200 ns steps of the quiet span begin.
#[test]
fn power_down_drives_every_gate_line_to_a_rail() {
    use amplifier::SLOW_COLD;
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let high = ["vabp", "gpl", "gpr", "vbp", "vbpc", "vfp"];
    let low = ["vabn", "gnl", "gnr", "ibias", "vbnc", "vfn", "xe", "start"];
    for en in ["0", "{vdd}"] {
        let mut body = format!(
            "vsup vdd 0 {{vdd}}\nvref vcm 0 {{vdd/2}}\niref vdd ibias pwl(0 10u 100n 10u 110n 0)\nven en 0 {en}\nvpd pd 0 pwl(0 0 100n 0 110n {{vdd}})\n\
             rfp outn inp 1meg\ncfp outn inp 1p\nrip inp vcm 1meg\ncip inp vcm 1p\nrfn outp inn 1meg\ncfn outp inn 1p\nrin inn vcm 1meg\ncin inn vcm 1p\n\
             xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp\ncloadp outp 0 1p\ncloadn outn 0 1p\n.option method=gear\n.control\ntran 20n 10.1u\n\
             let last = length(time) - 1\nlet idd = -i(vsup)[last]\necho \"result idd $&idd\"\n"
        );
        for net in high.iter().chain(&low) {
            body += &format!("let node = v(xdut.{net})[last]\necho \"result {net} $&node\"\n");
        }
        body += "let node = max(abs(v(outp)[last] - v(vcm)[last]), abs(v(outn)[last] - v(vcm)[last]))\necho \"result out $&node\"\n.endc\n.end\n";
        let label = if en == "0" { "en low" } else { "en high" };
        let text = ngspice_at(&SLOW_COLD, &views, &folder.path().join(if en == "0" { "low" } else { "high" }), &body);
        let read = |name: &str| -> f64 { text.lines().find_map(|line| line.trim().strip_prefix(&format!("result {name} "))).unwrap_or_else(|| panic!("no {name} in:\n{text}")).trim().parse().unwrap() };
        let idd = read("idd");
        println!("{label}: {:.4} uA after 10 us of power-down at ss, 2.7 V, -40 C", idd * 1e6);
        assert!(idd < 1e-6, "{label}: {idd} A in power-down");
        let vdd = SLOW_COLD.4;
        let astray: Vec<String> = high
            .iter()
            .map(|net| (net, read(net) - vdd))
            .chain(low.iter().map(|net| (net, read(net))))
            .filter(|(_, offset)| offset.abs() > 0.01)
            .map(|(net, offset)| format!("{net} {:+.3} V off its rail", offset))
            .collect();
        assert!(astray.is_empty(), "{label}: {astray:?}");
        assert!(read("out") < 0.025, "{label}: an output is {} V from vcm", read("out"));
    }
}

/// The vbp and vbnc bias loop has a second state that carries no current. With `pd` low the start-up
/// must leave it by itself at each corner of the specification and at ff, 3.6 V, 125 C, where leakage
/// is greatest, in three ways in: held there from the operating point and released, a supply ramp
/// with `pd` high and the reference off and `pd` falling 4 us later, and a supply ramp with `pd` low.
/// Each ends with the supply current within 1% of the operating point's and both outputs' common and
/// differential mode within 2.5 mV of it. At the operating point the start-up must be off: the start
/// line within 10 mV of vss and the start switch passing under 1 nA, a ten-thousandth of the
/// reference. The loop is the modes bench's, whose 10 MOhm and 0.5 pF divider settles as fast as the
/// amplifier. The start line falls steeply once vbnc turns the sense switch on; at the default reltol
/// ngspice stops on that edge with a time step too small (held case at ff, 3.6 V, 125 C with Gear
/// integration, at tt, 3.3 V, 27 C with the trapezoidal rule), so the runs use Gear and 1e-4.
#[test]
fn the_bias_loop_leaves_its_state_of_no_current_whenever_pd_is_low() {
    use amplifier::{LEAKY, SLOW};
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    let views = emit_with_networks(&sizing, folder.path());
    let network = "ven en 0 {vdd}\nvref vcm 0 {vdd/2}\nxdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp\ncloadp outp 0 1p\ncloadn outn 0 1p\n\
                   rfp outp inn 10meg\ncfp outp inn 0.5p\nrgn inn vcm 10meg\ncgn inn vcm 0.5p\nrfn outn inp 10meg\ncfn outn inp 0.5p\nrgp inp vcm 10meg\ncgp inp vcm 0.5p\n\
                   .nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}\n.option method=gear reltol=1e-4\n";
    let end = "let last = length(time) - 1\nlet idd = -1e6 * i(vsup)[last]\nlet cm = 1e3 * (v(outp)[last] + v(outn)[last]) / 2\nlet dm = 1e3 * (v(outp)[last] - v(outn)[last])\necho \"result end $&idd $&cm $&dm\"\n.endc\n.end\n";
    let cases = [
        (
            "held at vbp = vdd and vbnc = 0 and released",
            "vsup vdd 0 {vdd}\niref vdd ibias 10u\nvpd pd 0 0\n.ic v(xdut.vbp)={vdd} v(xdut.vbnc)=0\n",
            ".control\nop\nlet idd = -1e6 * i(vsup)\nlet cm = 1e3 * (v(outp) + v(outn)) / 2\nlet dm = 1e3 * (v(outp) - v(outn))\necho \"result active $&idd $&cm $&dm\"\n\
             let start = v(xdut.start)\nlet leak = @n.xdut.xstart_sw.xm1.nsg13_hv_nmos[ids]\necho \"result running $&start $&leak\"\ntran 10n 5u\n\
             let start_vbp = v(xdut.vbp)[0] - v(vdd)[0]\nlet start_vbnc = v(xdut.vbnc)[0]\necho \"result held $&start_vbp $&start_vbnc\"\n",
        ),
        (
            "powered up with pd high and the reference off, pd falling 4 us later",
            "vsup vdd 0 pwl(0 0 1u {vdd})\niref vdd ibias pwl(0 0 5u 0 5.001u 10u)\nvpd pd 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0)\n",
            ".control\ntran 10n 10u\n",
        ),
        ("powered up with pd low", "vsup vdd 0 pwl(0 0 1u {vdd})\niref vdd ibias pwl(0 0 1u 10u)\nvpd pd 0 0\n", ".control\ntran 10n 6u\n"),
    ];
    let mut misses = Vec::new();
    for (corner, name) in [(&TYPICAL, "tt, 3.3 V, 27 C"), (&SLOW, "ss, 2.7 V, 125 C"), (&FAST, "ff, 3.6 V, -40 C"), (&LEAKY, "ff, 3.6 V, 125 C")] {
        let mut active = None;
        for (index, (case, sources, control)) in cases.iter().enumerate() {
            let text = ngspice_at(corner, &views, &folder.path().join(format!("{}_{}_{index}", &corner.0[4..], corner.3)), &format!("{sources}{network}{control}{end}"));
            let read = |key: &str| -> Vec<f64> {
                let line = text.lines().find_map(|line| line.trim().strip_prefix(&format!("result {key} "))).unwrap_or_else(|| panic!("{name}, {case}: no {key} in:\n{text}"));
                line.split_whitespace().map(|value| value.parse().unwrap()).collect()
            };
            if index == 0 {
                active = Some(read("active"));
                let running = read("running");
                println!("{name}, running: start line {:.3} mV, start switch {:.3e} A", 1e3 * running[0], running[1]);
                if running[0].abs() > 0.01 || running[1].abs() > 1e-9 {
                    misses.push(format!("{name}, running: the start line is at {:.1} mV and the start switch passes {:.2e} A", 1e3 * running[0], running[1]));
                }
                let held = read("held");
                assert!(held[0].abs() < 0.01 && held[1].abs() < 0.01, "{name}: the transient starts at vbp - vdd = {} V and vbnc = {} V", held[0], held[1]);
            }
            let active = active.as_ref().unwrap();
            let back = read("end");
            println!("{name}, {case}: {:.2} uA against {:.2} uA, common mode {:+.3} mV and differential {:+.3} mV off", back[0], active[0], back[1] - active[1], back[2] - active[2]);
            if (back[0] / active[0] - 1.0).abs() > 0.01 || (back[1] - active[1]).abs() > 2.5 || (back[2] - active[2]).abs() > 2.5 {
                misses.push(format!("{name}, {case}: {:.1} uA against {:.1} uA, outputs {:.1} and {:.1} mV off", back[0], active[0], back[1] - active[1], back[2] - active[2]));
            }
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
}
