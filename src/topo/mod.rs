/// the device-level netlist of a cell

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    Nfet01v8,
    SpecialNfet01v8,
    PfetHvt01v8,
    Pfet01v8,
}

impl Model {
    pub fn name(&self) -> &'static str {
        match self {
            Model::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Model::SpecialNfet01v8 => "sky130_fd_pr__special_nfet_01v8",
            Model::PfetHvt01v8 => "sky130_fd_pr__pfet_01v8_hvt",
            Model::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn is_p(&self) -> bool {
        matches!(self, Model::PfetHvt01v8 | Model::Pfet01v8)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: Model,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    /// nm, per finger
    pub w: i64,
    pub l: i64,
    pub fingers: usize,
}

#[derive(Clone, Debug)]
pub struct Topology {
    pub cell: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
}

impl Topology {
    pub fn new(cell: &str) -> Topology {
        Topology { cell: cell.to_string(), ports: Vec::new(), devices: Vec::new() }
    }

    pub fn port(&mut self, name: &str, direction: Direction, usage: Use) {
        self.ports.push(Port { name: name.to_string(), direction, usage });
    }

    pub fn nets(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .devices
            .iter()
            .flat_map(|d| [d.d.clone(), d.g.clone(), d.s.clone(), d.b.clone()])
            .chain(self.ports.iter().map(|p| p.name.clone()))
            .collect();
        v.sort();
        v.dedup();
        v
    }

    /// devices whose gate is the net
    pub fn gates_on(&self, net: &str) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.g == net).collect()
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }
}
