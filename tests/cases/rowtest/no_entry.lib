library ("no_entry") {
  cell ("detrak__tap_1") {
    area : 1.8768;
  }
}
