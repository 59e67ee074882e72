pub mod cdl;
pub mod describe;
pub mod lef;
