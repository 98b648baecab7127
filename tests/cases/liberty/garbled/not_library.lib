/* not_library.lib    a file that holds a cell and no library */
cell (clINV_2) {
  area : 6.4512;
}
