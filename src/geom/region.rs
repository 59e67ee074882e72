use super::Rect;

/// union of boxes on a compressed grid: cell (i, j) spans xs[i]..xs[i+1] by ys[j]..ys[j+1]
#[derive(Clone, Debug, Default)]
pub struct Region {
    xs: Vec<i64>,
    ys: Vec<i64>,
    cells: Vec<bool>,
}

impl Region {
    pub fn from_rects(rects: &[Rect]) -> Region {
        let mut xs: Vec<i64> = Vec::new();
        let mut ys: Vec<i64> = Vec::new();
        for r in rects.iter().filter(|r| !r.is_empty()) {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let nx = xs.len().saturating_sub(1);
        let ny = ys.len().saturating_sub(1);
        let mut cells = vec![false; nx * ny];
        for r in rects.iter().filter(|r| !r.is_empty()) {
            let i0 = xs.binary_search(&r.x0).unwrap();
            let i1 = xs.binary_search(&r.x1).unwrap();
            let j0 = ys.binary_search(&r.y0).unwrap();
            let j1 = ys.binary_search(&r.y1).unwrap();
            for j in j0..j1 {
                for i in i0..i1 {
                    cells[j * nx + i] = true;
                }
            }
        }
        Region { xs, ys, cells }
    }

    fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn at(&self, i: usize, j: usize) -> bool {
        self.cells[j * self.nx() + i]
    }

    pub fn is_empty(&self) -> bool {
        !self.cells.iter().any(|c| *c)
    }

    pub fn area(&self) -> i64 {
        self.strips().iter().map(|r| r.area()).sum()
    }

    /// maximal horizontal runs, one band at a time
    pub fn strips(&self) -> Vec<Rect> {
        let mut out = Vec::new();
        for j in 0..self.ny() {
            let mut i = 0;
            while i < self.nx() {
                if self.at(i, j) {
                    let start = i;
                    while i < self.nx() && self.at(i, j) {
                        i += 1;
                    }
                    out.push(Rect::new(self.xs[start], self.ys[j], self.xs[i], self.ys[j + 1]));
                } else {
                    i += 1;
                }
            }
        }
        out
    }

    /// maximal vertical runs, one column at a time
    pub fn columns(&self) -> Vec<Rect> {
        let mut out = Vec::new();
        for i in 0..self.nx() {
            let mut j = 0;
            while j < self.ny() {
                if self.at(i, j) {
                    let start = j;
                    while j < self.ny() && self.at(i, j) {
                        j += 1;
                    }
                    out.push(Rect::new(self.xs[i], self.ys[start], self.xs[i + 1], self.ys[j]));
                } else {
                    j += 1;
                }
            }
        }
        out
    }

    /// strips merged vertically where they line up exactly
    pub fn rects(&self) -> Vec<Rect> {
        let mut open: Vec<Rect> = Vec::new();
        let mut done: Vec<Rect> = Vec::new();
        for s in self.strips() {
            if let Some(k) = open.iter().position(|o| o.x0 == s.x0 && o.x1 == s.x1 && o.y1 == s.y0) {
                open[k].y1 = s.y1;
            } else {
                open.push(s);
            }
            let y = s.y0;
            let (keep, close): (Vec<Rect>, Vec<Rect>) = open.into_iter().partition(|o| o.y1 >= y);
            open = keep;
            done.extend(close);
        }
        done.extend(open);
        done.sort();
        done
    }

    pub fn covers(&self, r: &Rect) -> bool {
        if r.is_empty() {
            return true;
        }
        let mut need = vec![*r];
        for s in self.strips() {
            let mut next = Vec::new();
            for n in need {
                next.extend(subtract(&n, &s));
            }
            need = next;
            if need.is_empty() {
                return true;
            }
        }
        need.is_empty()
    }

    pub fn and(&self, other: &Region) -> Region {
        let mut out = Vec::new();
        for a in self.strips() {
            for b in other.strips() {
                if let Some(c) = a.intersect(&b) {
                    out.push(c);
                }
            }
        }
        Region::from_rects(&out)
    }

    pub fn not(&self, other: &Region) -> Region {
        let mut left = self.strips();
        for b in other.strips() {
            left = left.iter().flat_map(|a| subtract(a, &b)).collect();
        }
        Region::from_rects(&left)
    }

    pub fn or(&self, other: &Region) -> Region {
        let mut all = self.strips();
        all.extend(other.strips());
        Region::from_rects(&all)
    }

    /// connected pieces (sharing an edge), each as its strips
    pub fn components(&self) -> Vec<Vec<Rect>> {
        let strips = self.strips();
        let n = strips.len();
        let mut parent: Vec<usize> = (0..n).collect();
        fn find(p: &mut Vec<usize>, i: usize) -> usize {
            let mut r = i;
            while p[r] != r {
                r = p[r];
            }
            let mut k = i;
            while p[k] != r {
                let next = p[k];
                p[k] = r;
                k = next;
            }
            r
        }
        for a in 0..n {
            for b in (a + 1)..n {
                let (sa, sb) = (strips[a], strips[b]);
                let vertical = (sa.y1 == sb.y0 || sb.y1 == sa.y0) && sa.x0 < sb.x1 && sb.x0 < sa.x1;
                if vertical {
                    let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
                    parent[ra] = rb;
                }
            }
        }
        let mut groups: std::collections::BTreeMap<usize, Vec<Rect>> = Default::default();
        for i in 0..n {
            let r = find(&mut parent, i);
            groups.entry(r).or_default().push(strips[i]);
        }
        groups.into_values().collect()
    }
}

/// parts of a not covered by b
pub fn subtract(a: &Rect, b: &Rect) -> Vec<Rect> {
    let Some(c) = a.intersect(b) else { return vec![*a] };
    let mut out = Vec::new();
    if a.y0 < c.y0 {
        out.push(Rect::new(a.x0, a.y0, a.x1, c.y0));
    }
    if c.y1 < a.y1 {
        out.push(Rect::new(a.x0, c.y1, a.x1, a.y1));
    }
    if a.x0 < c.x0 {
        out.push(Rect::new(a.x0, c.y0, c.x0, c.y1));
    }
    if c.x1 < a.x1 {
        out.push(Rect::new(c.x1, c.y0, a.x1, c.y1));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_of_overlapping_boxes() {
        let r = Region::from_rects(&[Rect::new(0, 0, 100, 100), Rect::new(50, 50, 150, 150)]);
        assert_eq!(r.area(), 10000 + 10000 - 2500);
        assert_eq!(r.components().len(), 1);
        assert!(r.covers(&Rect::new(60, 60, 140, 140)));
        assert!(!r.covers(&Rect::new(0, 0, 150, 150)));
    }

    #[test]
    fn separate_pieces() {
        let r = Region::from_rects(&[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10)]);
        assert_eq!(r.components().len(), 2);
        assert_eq!(r.rects().len(), 2);
    }

    #[test]
    fn boxes_touching_at_a_corner_are_two_pieces() {
        let r = Region::from_rects(&[Rect::new(0, 0, 10, 10), Rect::new(10, 10, 20, 20)]);
        assert_eq!(r.components().len(), 2);
        let r = Region::from_rects(&[Rect::new(10, 10, 20, 20), Rect::new(0, 0, 10, 10)]);
        assert_eq!(r.components().len(), 2);
        // the other diagonal: the lower box on the right
        let r = Region::from_rects(&[Rect::new(10, 0, 20, 10), Rect::new(0, 10, 10, 20)]);
        assert_eq!(r.components().len(), 2);
        // sharing one nanometre of edge joins them
        let r = Region::from_rects(&[Rect::new(0, 0, 10, 10), Rect::new(9, 10, 20, 20)]);
        assert_eq!(r.components().len(), 1);
    }

    #[test]
    fn boolean_ops() {
        let a = Region::from_rects(&[Rect::new(0, 0, 100, 100)]);
        let b = Region::from_rects(&[Rect::new(50, 0, 150, 100)]);
        assert_eq!(a.and(&b).area(), 5000);
        assert_eq!(a.not(&b).area(), 5000);
        assert_eq!(a.or(&b).area(), 15000);
    }
}
