pub mod cells;
pub mod check;
pub mod geom;
pub mod pcell;
pub mod tech;
pub mod topo;
pub mod views;
pub mod write;
