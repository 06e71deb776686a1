//! Sizing of the class-AB op-amp from the built tables, and the schematic it emits.

mod built_tables;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use built_tables::{kit, root, tables};
use praxsize::sizing::classab::{self, Design, PORTS};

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

#[test]
fn the_design_is_sized_within_its_targets() {
    let folder = tempfile::tempdir().unwrap();
    let design = Design::read(&design_file()).unwrap();
    let sizing = sized(&design, folder.path()).unwrap();
    assert!(figure(&sizing, "pole_pair_q") <= design.q_max);
    assert!(figure(&sizing, "phase_margin_deg") >= design.phase_margin_deg);
    assert!(figure(&sizing, "settling_ns") <= design.amplify_ns);
    assert!(figure(&sizing, "headroom_mv") >= design.headroom_mv);
    assert!(figure(&sizing, "quiescent_ua") <= design.supply_ua);
    let report = &sizing.report;
    assert!(report.feedback_low < report.feedback_high, "{} {}", report.feedback_low, report.feedback_high);
    // slew per side is both tails over twice Cc, with Cc at cap_wcs (1.1 times the area term)
    let cc = report.capacitor.iter().find(|c| c.name == "cc").unwrap();
    assert_eq!(cc.units, report.cc_units);
    let unit_wcs = 1.1 * 1.5e-15 * 5.8 * 5.8 + 0.04e-15 * 4.0 * 5.8;
    let hand = 2.0 * report.currents.tail * 1e-6 / (2.0 * cc.units as f64 * unit_wcs) * 1e-6;
    let slew = figure(&sizing, "slew_v_per_us");
    assert!((slew / hand - 1.0).abs() < 1e-6, "slew {slew} V/us against {hand} V/us from the formula");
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
            } else if let Some(child) = parts.last().filter(|c| cells.contains_key(*c) && *c != "sw_n" && *c != "sw_p") {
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
    assert_eq!(listed.len(), 48);
    assert_eq!(listed, expected);
}

/// Process, resistor and capacitor sections, temperature and supply of one corner.
struct Corner(&'static str, &'static str, &'static str, i32, f64);

const FAST: Corner = Corner("mos_ff", "res_bcs", "cap_bcs", -40, 3.6);
const TYPICAL: Corner = Corner("mos_tt", "res_typ", "cap_typ", 27, 3.3);

/// Emits the sized amplifier and the biquad's networks into `folder/views`.
fn emit_with_networks(sizing: &classab::Sizing, folder: &Path) -> PathBuf {
    let cells = folder.join("classab_opamp.cells.toml");
    classab::write(sizing, &design_file(), folder).unwrap();
    let out = folder.join("views");
    let biquad = root().join("design/sc_biquad.toml");
    praxsize::blocks::emit(&kit(), &[root().join("design/first_cells.toml"), cells], Some(&biquad), &out).unwrap();
    out
}

/// Runs `body` in `run` after the corner's lines and the amplifier, and returns ngspice's output.
fn ngspice_at(corner: &Corner, views: &Path, run: &Path, body: &str) -> String {
    let Corner(mos, res, cap, temp, vdd) = corner;
    std::fs::create_dir_all(run).unwrap();
    kit().write_spiceinit(run).unwrap();
    let header = format!(
        "* {mos}, {vdd} V, {temp} C\n.lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n.param vdd={vdd} cload=1e-12\n.include {}\n",
        views.join("spice/classab_opamp.spice").display()
    );
    std::fs::write(run.join("deck.sp"), header + body).unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(run).env("PDK", "ihp-sg13g2").env("OMP_NUM_THREADS", "1").output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "ngspice failed:\n{text}");
    text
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
