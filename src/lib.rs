pub mod blocks;
pub mod cells;
pub mod geom;
pub mod gmid;
pub mod kit;
pub mod route;
pub mod sizing;
pub mod views;
