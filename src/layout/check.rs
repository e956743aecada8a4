use std::collections::{BTreeSet, HashMap};

use anyhow::{bail, Result};

use super::geom::*;

// diffusion is left out, because one Activ rectangle holds both the sources
// and the drains of a multi-finger device
const CONDUCTORS: [Layer; 4] = [GATPOLY, METAL1, METAL2, METAL3];
const CUTS: [(Layer, Layer, Layer); 3] = [
    (CONT, GATPOLY, METAL1),
    (VIA1, METAL1, METAL2),
    (VIA2, METAL2, METAL3),
];

pub struct Nets {
    shapes: Vec<Shape>,
    parent: Vec<usize>,
    labels: HashMap<String, BTreeSet<usize>>,
}

impl Nets {
    fn find(&mut self, mut i: usize) -> usize {
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a] = b;
        }
    }

    pub fn trace(flat: &Cell) -> Result<Nets> {
        let shapes: Vec<Shape> = flat
            .shapes
            .iter()
            .filter(|s| CONDUCTORS.contains(&s.layer))
            .cloned()
            .collect();
        let mut nets = Nets {
            parent: (0..shapes.len()).collect(),
            shapes,
            labels: HashMap::new(),
        };
        let mut by_layer: HashMap<Layer, Vec<usize>> = HashMap::new();
        for (i, s) in nets.shapes.iter().enumerate() {
            by_layer.entry(s.layer).or_default().push(i);
        }
        for indices in by_layer.values() {
            let mut sorted = indices.clone();
            sorted.sort_by_key(|&i| nets.shapes[i].rect.x0);
            for (k, &i) in sorted.iter().enumerate() {
                for &j in &sorted[k + 1..] {
                    if nets.shapes[j].rect.x0 > nets.shapes[i].rect.x1 {
                        break;
                    }
                    if nets.shapes[i].rect.touches(&nets.shapes[j].rect) {
                        nets.join(i, j);
                    }
                }
            }
        }
        for (cut, below, above) in CUTS {
            for c in flat.shapes.iter().filter(|s| s.layer == cut) {
                let mut hit = Vec::new();
                for layer in [below, above] {
                    for &i in by_layer.get(&layer).map(|v| v.as_slice()).unwrap_or(&[]) {
                        if nets.shapes[i].rect.overlaps(&c.rect) {
                            hit.push(i);
                        }
                    }
                }
                // a contact on diffusion joins Metal1 only
                for pair in hit.windows(2) {
                    nets.join(pair[0], pair[1]);
                }
            }
        }
        for label in &flat.labels {
            let layer = label.layer.drawing();
            let found: Vec<usize> = by_layer
                .get(&layer)
                .map(|v| v.as_slice())
                .unwrap_or(&[])
                .iter()
                .copied()
                .filter(|&i| nets.shapes[i].rect.contains(label.x, label.y))
                .collect();
            let Some(&first) = found.first() else {
                bail!("label {} lies on no {:?} shape", label.text, layer);
            };
            let root = nets.find(first);
            nets.labels.entry(label.text.clone()).or_default().insert(root);
        }
        Ok(nets)
    }

    pub fn at(&mut self, layer: Layer, x: Nm, y: Nm) -> Option<usize> {
        let i = self
            .shapes
            .iter()
            .position(|s| s.layer == layer && s.rect.contains(x, y))?;
        Some(self.find(i))
    }

    pub fn net_of_label(&mut self, name: &str) -> Result<usize> {
        let roots: Vec<usize> = self.labels.get(name).cloned().unwrap_or_default().into_iter().collect();
        let roots: BTreeSet<usize> = roots.into_iter().map(|r| self.find(r)).collect();
        match roots.len() {
            0 => bail!("no label {name}"),
            1 => Ok(*roots.iter().next().unwrap()),
            _ => bail!("label {name} sits on {} separate nets", roots.len()),
        }
    }

    pub fn name_of(&mut self, root: usize) -> Option<String> {
        let root = self.find(root);
        let names: Vec<String> = self.labels.keys().cloned().collect();
        names.into_iter().find(|name| {
            let roots: Vec<usize> = self.labels[name].iter().copied().collect();
            roots.into_iter().any(|r| self.find(r) == root)
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn label(text: &str, layer: Layer, x: Nm, y: Nm) -> Label {
        Label { layer: layer.text(), text: text.into(), x, y }
    }

    #[test]
    fn cuts_join_layers_and_labels_name_nets() {
        let mut cell = Cell::default();
        cell.add(GATPOLY, Rect::new(0, 0, 100, 20), "");
        cell.add(CONT, Rect::new(0, 0, 16, 16), "");
        cell.add(METAL1, Rect::new(0, 0, 50, 50), "");
        cell.add(VIA1, Rect::new(30, 30, 49, 49), "");
        cell.add(METAL2, Rect::new(30, 30, 300, 60), "");
        cell.add(METAL2, Rect::new(400, 30, 500, 60), "");
        cell.labels.push(label("a", METAL2, 200, 40));
        cell.labels.push(label("b", METAL2, 450, 40));
        let mut nets = Nets::trace(&cell).unwrap();
        let poly = nets.at(GATPOLY, 90, 10).unwrap();
        assert_eq!(nets.net_of_label("a").unwrap(), poly);
        assert_ne!(nets.net_of_label("b").unwrap(), poly);
        assert_eq!(nets.name_of(poly).as_deref(), Some("a"));
    }

    #[test]
    fn label_off_metal_fails() {
        let mut cell = Cell::default();
        cell.add(METAL2, Rect::new(0, 0, 10, 10), "");
        cell.labels.push(label("a", METAL2, 50, 50));
        assert!(Nets::trace(&cell).is_err());
    }

    #[test]
    fn one_label_on_two_nets_fails() {
        let mut cell = Cell::default();
        cell.add(METAL2, Rect::new(0, 0, 10, 10), "");
        cell.add(METAL2, Rect::new(20, 0, 30, 10), "");
        cell.labels.push(label("a", METAL2, 5, 5));
        cell.labels.push(label("a", METAL2, 25, 5));
        let mut nets = Nets::trace(&cell).unwrap();
        assert!(nets.net_of_label("a").is_err());
    }
}
