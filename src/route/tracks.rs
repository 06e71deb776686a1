//! Parallel routing tracks on one metal: line width, pitch and the position of track 0.

use anyhow::{bail, Result};

use crate::geom::{Nm, Rect};
use crate::kit::layers::Metal;
use crate::kit::Kit;

/// Which way the lines of a set of tracks run.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    /// Lines along x, tracks stacked in y.
    Horizontal,
    /// Lines along y, tracks side by side in x.
    Vertical,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Tracks {
    pub metal: Metal,
    pub axis: Axis,
    pub width: Nm,
    pub space: Nm,
    pub pitch: Nm,
    /// Centre line of track 0.
    pub offset: Nm,
}

impl Tracks {
    /// Tracks of the metal's least width at its least space, track 0 on the origin.
    pub fn new(kit: &Kit, metal: Metal, axis: Axis) -> Result<Tracks> {
        let width = kit.nm(metal.width_rule())?;
        let space = kit.nm(metal.space_rule())?;
        Ok(Tracks { metal, axis, width, space, pitch: width + space, offset: 0 })
    }

    /// The same lines at a wider pitch; a pitch below width plus space is refused.
    pub fn with_pitch(self, pitch: Nm) -> Result<Tracks> {
        if pitch < self.width + self.space {
            bail!(
                "{} tracks at {pitch} nm pitch leave less than the {} nm space between {} nm lines",
                self.metal.name(),
                self.space,
                self.width
            );
        }
        Ok(Tracks { pitch, ..self })
    }

    /// Track 0 moved to `offset`.
    pub fn at(self, offset: Nm) -> Tracks {
        Tracks { offset, ..self }
    }

    /// `count` tracks centred on `middle`, the first one snapped down onto the grid.
    pub fn centred(self, kit: &Kit, middle: Nm, count: usize) -> Tracks {
        let span = (count.max(1) as Nm - 1) * self.pitch;
        self.at(kit.snap_down(middle - span / 2))
    }

    /// Centre line of a track; negative indices lie below or left of track 0.
    pub fn centre(&self, index: i64) -> Nm {
        self.offset + index * self.pitch
    }

    /// The line of a track from `from` to `to` along its axis.
    pub fn line(&self, index: i64, from: Nm, to: Nm) -> Rect {
        let low = self.centre(index) - self.width / 2;
        match self.axis {
            Axis::Horizontal => Rect::new(from, low, to, low + self.width),
            Axis::Vertical => Rect::new(low, from, low + self.width, to),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::kit::test_kit as kit;

    #[test]
    fn metal2_tracks_take_width_and_space_from_mn_a_and_mn_b() {
        let kit = kit();
        let tracks = Tracks::new(&kit, Metal::Metal2, Axis::Horizontal).unwrap();
        assert_eq!((tracks.width, tracks.space, tracks.pitch), (200, 210, 410));
        assert_eq!(tracks.line(1, 0, 1000), Rect::new(0, 310, 1000, 510));
        let top = Tracks::new(&kit, Metal::TopMetal2, Axis::Vertical).unwrap();
        assert_eq!((top.width, top.space), (2000, 2000));
        assert_eq!(top.at(5000).line(-1, 0, 10), Rect::new(0, 0, 2000, 10));
    }

    #[test]
    fn centred_tracks_sit_around_the_middle_on_the_grid() {
        let kit = kit();
        let tracks = Tracks::new(&kit, Metal::Metal2, Axis::Horizontal).unwrap();
        // three tracks around 1000: 1000 - 410 = 590
        assert_eq!(tracks.centred(&kit, 1000, 3).centre(0), 590);
        // two tracks around 1000: 1000 - 205 = 795
        assert_eq!(tracks.centred(&kit, 1000, 2).centre(0), 795);
        // 1003 - 205 = 798 goes down to 795
        assert_eq!(tracks.centred(&kit, 1003, 2).centre(0), 795);
    }

    #[test]
    fn a_pitch_closer_than_width_and_space_is_refused() {
        let kit = kit();
        let tracks = Tracks::new(&kit, Metal::Metal3, Axis::Vertical).unwrap();
        assert!(tracks.with_pitch(405).is_err());
        assert_eq!(tracks.with_pitch(410).unwrap().pitch, 410);
    }
}
