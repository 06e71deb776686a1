//! Finger rows drawn straight through `FingerRow` and `route_row`: dummies on a rail and long rows.

use std::path::PathBuf;
use std::process::Command;

use praxsize::cells::mos::{nets, route_row, route_row_with_rail, FingerRow, GateContact};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::views::Layout;

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), KIT_NAME).unwrap()
}

/// One device of `fingers` 5 um fingers, as `Mos` draws it without dummies.
fn row(fingers: usize) -> FingerRow {
    let mut diffusions = vec!["s"];
    for index in 0..fingers {
        diffusions.push(if index % 2 == 0 { "d" } else { "s" });
    }
    FingerRow {
        finger_width: 5_000,
        length: 500,
        gates: vec![("g".to_string(), GateContact::Above); fingers],
        diffusions: nets(&diffusions),
        tracks: Vec::new(),
    }
}

/// The row with a dummy at each end, its gate on `vss`.
fn with_dummies(fingers: usize) -> FingerRow {
    let mut row = row(fingers);
    let (first, last) = (row.diffusions[0].clone(), row.diffusions[fingers].clone());
    row.diffusions.insert(0, first);
    row.diffusions.push(last);
    row.gates.insert(0, ("vss".to_string(), GateContact::Above));
    row.gates.push(("vss".to_string(), GateContact::Above));
    row
}

#[test]
fn dummies_on_the_rail_are_left_to_the_caller() {
    let kit = kit();
    let row = with_dummies(3);
    let mut layout = Layout::default();
    let routed = route_row_with_rail(&kit, &row, "vss", &mut layout).unwrap();
    let pads = &routed.drawn.gate_pads;
    assert_eq!(routed.ties, [(GateContact::Above, pads[0]), (GateContact::Above, pads[4])]);
    let strapped: Vec<&str> = routed.straps.iter().map(|(net, _, _)| net.as_str()).collect();
    assert_eq!(strapped, ["g"]);
    assert_eq!(routed.straps[0].2, pads[1].union(&pads[3]));
}

#[test]
fn a_rail_dummy_inside_the_row_or_a_rail_on_a_diffusion_is_refused() {
    let kit = kit();
    let mut inside = with_dummies(3);
    inside.gates[2].0 = "vss".to_string();
    let error = route_row_with_rail(&kit, &inside, "vss", &mut Layout::default()).unwrap_err();
    assert!(error.to_string().contains("dummy gate 2 on vss is not at an end of the row"), "{error}");

    let error = route_row_with_rail(&kit, &with_dummies(3), "s", &mut Layout::default()).unwrap_err();
    assert!(error.to_string().contains("rail s is also a diffusion net"), "{error}");
}

#[test]
fn a_net_named_twice_in_the_track_order_gets_a_bus_on_each_track() {
    let kit = kit();
    let mut row = row(4);
    row.tracks = nets(&["s", "d", "s"]);
    let routed = route_row(&kit, &row, &mut Layout::default()).unwrap();
    let order: Vec<&str> = routed.buses.iter().map(|(net, _)| net.as_str()).collect();
    assert_eq!(order, ["s", "d", "s"]);
    assert!(routed.buses[0].1.y1 < routed.buses[1].1.y0 && routed.buses[1].1.y1 < routed.buses[2].1.y0);
}

#[test]
fn a_gate_strap_over_one_pad_keeps_the_metal1_minimum_area() {
    let kit = kit();
    let least = (kit.rule("M1_d").unwrap() * 1e6).ceil() as i64;
    let one = route_row(&kit, &row(1), &mut Layout::default()).unwrap();
    let (pad, strap) = (one.drawn.gate_pads[0], one.straps[0].2);
    assert!(pad.width() * pad.height() < least);
    assert!(strap.width() * strap.height() >= least, "{strap:?}");
    assert_eq!((strap.centre().0, strap.y0, strap.y1), (pad.centre().0, pad.y0, pad.y1));
    // two pads already span the area, and their strap is left as drawn
    let two = route_row(&kit, &row(2), &mut Layout::default()).unwrap();
    assert_eq!(two.straps[0].2, two.drawn.gate_pads[0].union(&two.drawn.gate_pads[1]));
}

/// Instructions that one process spends drawing a row of `fingers`, counted by callgrind, so the
/// figure is the same on a busy machine and on an idle one.
fn instructions(fingers: usize) -> u64 {
    let output = Command::new("valgrind")
        .args(["--tool=callgrind", "--callgrind-out-file=/dev/null"])
        .arg(std::env::current_exe().unwrap())
        .args(["draw_one_row", "--exact", "--ignored", "--test-threads=1"])
        .env("FINGERS", fingers.to_string())
        .output()
        .expect("valgrind must be on PATH for the drawing-work test");
    let log = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "callgrind run of {fingers} fingers failed:\n{log}");
    let collected = log.lines().find_map(|line| line.split("Collected :").nth(1)).unwrap_or_else(|| panic!("no instruction count in:\n{log}"));
    collected.trim().parse().unwrap_or_else(|_| panic!("unreadable instruction count '{collected}'"))
}

#[test]
#[ignore = "drawn once under callgrind by the drawing-work test"]
fn draw_one_row() {
    let fingers: usize = std::env::var("FINGERS").expect("FINGERS").parse().unwrap();
    route_row(&kit(), &row(fingers), &mut Layout::default()).unwrap();
}

#[test]
fn a_row_four_times_as_long_takes_about_four_times_the_work() {
    // The differences cancel what every run spends on the kit and the harness. Linear drawing gives
    // 3 and a quadratic step 5.
    let [one, two, four] = [1_000, 2_000, 4_000].map(instructions);
    let growth = (four - one) as f64 / (two - one) as f64;
    println!("instructions: {one} for 1,000 fingers, {two} for 2,000, {four} for 4,000; growth {growth:.2}");
    assert!(growth < 4.0, "from 1,000 to 4,000 fingers the work grew {growth:.2} times its growth to 2,000");
}

/// Wall time of one drawing of a row, and the shapes it adds.
fn draw_time(kit: &Kit, fingers: usize) -> (f64, usize) {
    let mut layout = Layout::default();
    let start = std::time::Instant::now();
    route_row(kit, &row(fingers), &mut layout).unwrap();
    (start.elapsed().as_secs_f64(), layout.shapes.len())
}

#[test]
#[ignore = "timing run, prints the drawing time of 1,000, 10,000 and 100,000 fingers"]
fn row_timing() {
    let kit = kit();
    for fingers in [1_000, 10_000, 100_000] {
        let (seconds, shapes) = draw_time(&kit, fingers);
        println!("{fingers} fingers: {seconds:.3} s, {shapes} shapes");
    }
}
