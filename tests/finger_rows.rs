//! Finger rows drawn straight through `FingerRow` and `route_row`: dummies on a rail and long rows.

use std::path::PathBuf;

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

/// CPU time of this thread in seconds; other jobs on the machine do not count against it.
fn thread_seconds() -> f64 {
    let mut now = libc::timespec { tv_sec: 0, tv_nsec: 0 };
    // SAFETY: clock_gettime writes one timespec, which lives on this stack frame.
    let status = unsafe { libc::clock_gettime(libc::CLOCK_THREAD_CPUTIME_ID, &mut now) };
    assert_eq!(status, 0, "the thread CPU clock cannot be read");
    now.tv_sec as f64 + now.tv_nsec as f64 * 1e-9
}

/// Least CPU time of a few drawings of one row, and the shapes one drawing adds.
fn draw_time(kit: &Kit, fingers: usize, repeats: usize) -> (f64, usize) {
    let row = row(fingers);
    let mut least = f64::MAX;
    let mut shapes = 0;
    for _ in 0..repeats {
        let mut layout = Layout::default();
        let start = thread_seconds();
        route_row(kit, &row, &mut layout).unwrap();
        least = least.min(thread_seconds() - start);
        shapes = layout.shapes.len();
    }
    (least, shapes)
}

#[test]
fn a_row_four_times_as_long_takes_about_four_times_the_work() {
    let kit = kit();
    let (short, short_shapes) = draw_time(&kit, 2_000, 5);
    let (long, long_shapes) = draw_time(&kit, 8_000, 3);
    let drawn = long_shapes as f64 / short_shapes as f64;
    assert!((drawn - 4.0).abs() < 0.01, "{short_shapes} and {long_shapes} shapes");
    // Linear drawing gives a ratio near 4 and a quadratic step near 16; the limit sits between them
    // with room for a busy machine.
    let ratio = long / short;
    println!("2,000 fingers {short:.4} s, 8,000 fingers {long:.4} s, ratio {ratio:.2}");
    assert!(ratio < 8.0, "8,000 fingers took {ratio:.1} times as long as 2,000 ({long:.4} s against {short:.4} s)");
}

#[test]
#[ignore = "timing run, prints the drawing time of 1,000, 10,000 and 100,000 fingers"]
fn row_timing() {
    let kit = kit();
    for fingers in [1_000, 10_000, 100_000] {
        let (seconds, shapes) = draw_time(&kit, fingers, 1);
        println!("{fingers} fingers: {seconds:.3} s, {shapes} shapes");
    }
}
