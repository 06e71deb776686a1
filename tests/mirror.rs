//! The interdigitated current mirror: finger order, netlist, pins and refusals.

use std::path::PathBuf;

use praxsize::blocks::read_design;
use praxsize::cells::mirror::arrange;
use praxsize::cells::{edge, Mirror, Polarity};
use praxsize::kit::layers::{Layer, Metal};
use praxsize::kit::{Kit, KIT_NAME};
use praxsize::views::{Cell, CellViews, Rect};

fn kit() -> Kit {
    Kit::open_at(&PathBuf::from(std::env::var("PDK_ROOT").unwrap()), KIT_NAME).unwrap()
}

fn mirror(fingers: &[u32], diode: bool) -> Mirror {
    Mirror { name: "m".into(), polarity: Polarity::N, l: 1000, finger: 5000, fingers: fingers.to_vec(), diode }
}

/// Centroid of each device's channels and of all device channels, doubled to stay in whole nm.
fn centroids(kit: &Kit, mirror: &Mirror) -> (Vec<(i64, i64)>, (i64, i64)) {
    let channels = mirror.channels(kit).unwrap();
    let mean = |rects: Vec<&Rect>| {
        let n = rects.len() as i64;
        (rects.iter().map(|r| r.x0 + r.x1).sum::<i64>() / n, rects.iter().map(|r| r.y0 + r.y1).sum::<i64>() / n)
    };
    let devices = (0..mirror.fingers.len())
        .map(|device| mean(channels.iter().filter(|(d, _)| *d == Some(device)).map(|(_, r)| r).collect()))
        .collect();
    (devices, mean(channels.iter().filter(|(d, _)| d.is_some()).map(|(_, r)| r).collect()))
}

#[test]
fn units_form_a_symmetric_sequence() {
    assert_eq!(arrange(&[1, 2]), [1, 0, 1]);
    assert_eq!(arrange(&[2, 2]), [0, 1, 1, 0]);
    assert_eq!(arrange(&[1, 4]), [1, 1, 0, 1, 1]);
    assert_eq!(arrange(&[2, 4]), [1, 0, 1, 1, 0, 1]);
    // two odd counts cannot share the centre: the smaller device sits nearer to it
    assert_eq!(arrange(&[1, 3]), [1, 0, 1, 1]);
    assert_eq!(mirror(&[2, 4], true).sequence(), [vec![1, 1, 0, 0, 1, 1]]);
}

#[test]
fn every_device_is_centred_where_its_units_allow() {
    let kit = kit();
    // one row: at most one device with an odd number of units, so every centroid is the row's
    for fingers in [&[2, 4][..], &[4, 4], &[2, 8], &[2, 4, 4], &[4, 4, 4, 4]] {
        let cell = mirror(fingers, true);
        assert_eq!(cell.rows(), 1);
        let (devices, centre) = centroids(&kit, &cell);
        assert!(devices.iter().all(|c| *c == centre), "{fingers:?}: {devices:?} against {centre:?}");
    }
    // two rows, each the other reversed: 3 and 3 units per row share the centre over both rows
    let two = mirror(&[12, 12], false);
    assert_eq!(two.rows(), 2);
    assert_eq!(two.sequence()[1], two.sequence()[0].iter().rev().copied().collect::<Vec<_>>());
    let (devices, centre) = centroids(&kit, &two);
    assert!(devices.iter().all(|c| *c == centre), "{devices:?} against {centre:?}");
    // one row of 3 and 3 units: a sixth of a unit off, the least any order gives
    let one = mirror(&[6, 6], false);
    let (devices, centre) = centroids(&kit, &one);
    let channels = one.channels(&kit).unwrap();
    let unit = 2 * (channels[2].1.x0 - channels[1].1.x0);
    for c in devices {
        assert_eq!(c.1, centre.1);
        assert!(6 * (c.0 - centre.0).abs() <= 2 * unit + 6, "{} nm off with a unit of {unit} nm", (c.0 - centre.0) / 2);
    }
}

#[test]
fn a_source_track_lies_between_every_two_drain_tracks() {
    // d0 and d2 match and lie symmetric about d1, which has no partner
    assert_eq!(mirror(&[4, 8, 4], false).row(0).tracks, ["d0", "s", "d1", "s", "d2"]);
    assert_eq!(mirror(&[4, 4], false).row(0).tracks, ["d0", "s", "d1"]);
    let two = mirror(&[8, 12], true);
    assert_eq!(two.rows(), 2);
    assert_eq!(two.row(0).tracks, two.row(1).tracks);
    for cell in [mirror(&[2, 4], true), mirror(&[2, 4, 4], true), mirror(&[2], false), two] {
        let tracks = cell.row(0).tracks;
        assert!(tracks.windows(2).all(|pair| pair.contains(&"s".to_string())), "{:?}: {tracks:?}", cell.fingers);
    }
}

#[test]
fn drawn_fingers_follow_the_struct() {
    let kit = kit();
    let cell = mirror(&[2, 4], true);
    let channels = cell.channels(&kit).unwrap();
    assert_eq!(channels.len(), 2 + 6);
    assert!(channels.first().unwrap().0.is_none() && channels.last().unwrap().0.is_none(), "dummies at both row ends");
    assert!(channels.iter().all(|(_, r)| r.width() == 1000 && r.height() == 5000));
    for (device, count) in [(0, 2), (1, 4)] {
        assert_eq!(channels.iter().filter(|(d, _)| *d == Some(device)).count(), count);
    }
}

#[test]
fn ports_and_devices_in_order() {
    let kit = kit();
    let diode = Cell::leaf(&kit, &mirror(&[2, 4], true)).unwrap();
    assert_eq!(diode.port_names(), ["g", "d1", "s", "vss"]);
    let names: Vec<&str> = diode.devices.iter().map(|d| d.name.as_str()).collect();
    assert_eq!(names, ["XM0", "XM1", "XMDL0", "XMDR0"]);
    assert_eq!(diode.devices[0].nets, ["g", "g", "s", "vss"]);
    assert_eq!(diode.devices[1].nets, ["d1", "g", "s", "vss"]);
    assert_eq!(diode.devices[1].model, "sg13_hv_nmos");
    assert_eq!(diode.devices[1].params[..3], [("w".into(), "20u".into()), ("l".into(), "1u".into()), ("ng".into(), "4".into())]);
    assert!(diode.devices[2..].iter().all(|d| d.nets[..3] == ["s", "s", "s"] && d.params[2].1 == "1"));

    let plain = Cell::leaf(&kit, &Mirror { polarity: Polarity::P, ..mirror(&[4, 4, 2], false) }).unwrap();
    assert_eq!(plain.port_names(), ["g", "d0", "d1", "d2", "s", "vdd"]);
    assert_eq!(plain.devices.len(), 3 + 2);
    assert_eq!(plain.devices[0].nets, ["d0", "g", "s", "vdd"]);

    let alone = Cell::leaf(&kit, &mirror(&[2], true)).unwrap();
    assert_eq!(alone.port_names(), ["g", "s", "vss"]);
    let two_rows = Cell::leaf(&kit, &mirror(&[8, 12], true)).unwrap();
    assert_eq!(two_rows.devices.len(), 2 + 4);
}

#[test]
fn pins_are_mirror_images_on_their_edges() {
    let kit = kit();
    // d0 and d1 pair up in the first; a drain of unmatched fingers rises on both sides, d1 in the
    // second and third; d0 and d2 pair up in the third
    let cells = [(mirror(&[4, 4], false), [("d0", "d1")]), (mirror(&[2, 4], true), [("d1", "d1")]), (mirror(&[4, 8, 4], false), [("d0", "d2")])];
    for (cell, pairs) in cells {
        let layout = cell.layout(&kit).unwrap();
        let outline = *layout.on(Layer::PrBoundary).next().unwrap();
        let axis = outline.x0 + outline.x1;
        let margin = edge::margin(&kit, Layer::Metal3).unwrap();
        let risers: Vec<(String, Rect)> =
            layout.pins.iter().filter(|pin| pin.metal == Metal::Metal3).map(|pin| (pin.name.clone(), pin.rect)).collect();
        for (name, rect) in &risers {
            // a riser stops at the edge margin
            let (south, north) = (rect.y0 - outline.y0, outline.y1 - rect.y1);
            let reach = if name == "g" { south } else { north };
            assert_eq!(reach, margin, "{name} {rect:?} misses its edge");
            // the mirror image of every riser is a riser of the same net, or of its matched partner
            let image = Rect::new(axis - rect.x1, rect.y0, axis - rect.x0, rect.y1);
            let partner = risers.iter().find(|(_, r)| *r == image).map(|(n, _)| n.as_str());
            let expected = pairs
                .iter()
                .find_map(|(a, b)| if name == a { Some(*b) } else if name == b { Some(*a) } else { None })
                .unwrap_or(name.as_str());
            assert_eq!(partner, Some(expected), "{:?}: {name} at {rect:?}", cell.fingers);
        }
    }
}

#[test]
fn bad_input_is_refused_by_cell_and_field() {
    let kit = kit();
    let cases = [
        (mirror(&[], true), "m: fingers is empty"),
        (mirror(&[2, 0], true), "m: fingers[1] = 0"),
        (mirror(&[2, 3], false), "m: fingers[1] = 3 is odd"),
        (Mirror { finger: 100, ..mirror(&[2, 4], true) }, "m: finger = 100 nm is below the kit minimum of 150 nm (Act_a)"),
        (Mirror { finger: 3000, ..mirror(&[2, 4], true) }, "m: finger = 3000 nm is narrower than the 5000 nm"),
        (Mirror { finger: 5002, ..mirror(&[2, 4], true) }, "m: finger = 5002 nm is off the 5 nm grid"),
        (Mirror { l: 400, ..mirror(&[2, 4], true) }, "m: l = 400 nm is below the kit minimum of 450 nm"),
    ];
    for (cell, expected) in cases {
        let error = format!("{:#}", Cell::leaf(&kit, &cell).unwrap_err());
        assert!(error.contains(expected), "'{expected}' not in '{error}'");
        for error in [cell.devices(&kit).map(|_| ()).unwrap_err(), cell.layout(&kit).map(|_| ()).unwrap_err()] {
            assert!(error.to_string().contains(expected), "'{expected}' not in '{error}'");
        }
    }
}

const ENTRY: &str = "[[cell]]\nkind = \"mirror\"\nname = \"mirror_n\"\npolarity = \"n\"\nl_um = 1.0\nfinger_um = 5.0\nfingers = [2, 4]\ndiode = true\n";

fn read(text: &str) -> Result<Vec<String>, String> {
    let kit = kit();
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("design.toml");
    std::fs::write(&path, text).unwrap();
    read_design(&kit, &path).map(|cells| cells.iter().map(|c| c.name.clone()).collect()).map_err(|e| format!("{e:#}"))
}

#[test]
fn the_design_file_reads_a_mirror_and_refuses_a_bad_field() {
    assert_eq!(read(ENTRY).unwrap(), ["mirror_n"]);
    let unknown = read(&ENTRY.replace("diode = true", "diode = true\nrows = 2")).unwrap_err();
    assert!(unknown.contains("unknown field `rows`"), "{unknown}");
    let missing = read(&ENTRY.replace("diode = true\n", "")).unwrap_err();
    assert!(missing.contains("missing field `diode`"), "{missing}");
    let off_grid = read(&ENTRY.replace("finger_um = 5.0", "finger_um = 5.002")).unwrap_err();
    assert!(off_grid.contains("mirror mirror_n: finger_um = 5.002 is off the 5 nm grid"), "{off_grid}");
    let narrow = read(&ENTRY.replace("finger_um = 5.0", "finger_um = 0.1")).unwrap_err();
    assert!(narrow.contains("mirror mirror_n: finger_um = 0.1 is below the kit minimum of 0.15 um (Act_a)"), "{narrow}");
    let empty = read(&ENTRY.replace("[2, 4]", "[]")).unwrap_err();
    assert!(empty.contains("mirror_n: fingers is empty"), "{empty}");
    let zero = read(&ENTRY.replace("[2, 4]", "[2, 0]")).unwrap_err();
    assert!(zero.contains("mirror_n: fingers[1] = 0"), "{zero}");
}

#[test]
fn every_shape_is_on_the_grid_inside_the_outline() {
    let kit = kit();
    for cell in [mirror(&[2, 4], true), Mirror { polarity: Polarity::P, l: 450, ..mirror(&[8, 12], true) }, mirror(&[4, 8, 4], false)] {
        let built = Cell::leaf(&kit, &cell).unwrap();
        built.layout.check_grid(kit.grid()).unwrap();
        let outline = *built.layout.on(Layer::PrBoundary).next().unwrap();
        assert_eq!((outline.x0, outline.y0), (0, 0));
        assert_eq!(Some(outline), built.bbox(), "{:?}: something lies outside the outline", cell.fingers);
    }
}
